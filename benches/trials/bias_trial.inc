* The bias cell's netlist with its capacitors as parameters, for benches/trials/kick_bias.sp
.subckt bias_trial iref vdd vbce vcas vbdet vss cft=4.6e-6 cqw=70.7e-6 rql=1e-6 cc1=57.7e-6 cff=16e-6 cvb=1e-6 rvb=1e-3 rinj=1e-3 cinj=1e-6 cpb=1e-6
*.PININFO iref:I vdd:B vbce:O vcas:O vbdet:O vss:B
XMN0 iref iref vss vss sg13_hv_nmos w=10u l=1u ng=5 m=1
XMN1 pbias iref vss vss sg13_hv_nmos w=10u l=1u ng=5 m=1
XMN2 vbce iref vss vss sg13_hv_nmos w=240u l=1u ng=120 m=1
XMN3 reference iref vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMN4 tail iref vss vss sg13_hv_nmos w=12u l=1u ng=6 m=1
XMN5 follower iref vss vss sg13_hv_nmos w=10u l=1u ng=5 m=1
XMN6 vcas iref vss vss sg13_hv_nmos w=20u l=1u ng=10 m=1
XMP0 pbias pbias vdd vdd sg13_hv_pmos w=50u l=1u ng=5 m=1
XMP1 collector ptat vdd vdd sg13_hv_pmos w=119u l=0.5u ng=20 m=1
XMP2 vbdet pbias vdd vdd sg13_hv_pmos w=50u l=1u ng=5 m=1
XQC collector vcas cascode vss npn13G2 Nx=1
XQR1 cascode base pair_emitter vss npn13G2 Nx=1
XQR2 cascode base pair_emitter vss npn13G2 Nx=1
XRREF vbce base vss rppd w=1e-6 l=18.3e-6 m=1 b=0
XCFF vbce base cap_cmim w={cff} l={cff} m=1
XRLS collector follower vss rppd w=0.5e-6 l=4.6e-6 m=1 b=0
XQF[3] clean follower vbce vss npn13G2 Nx=1
XQF[2] clean follower vbce vss npn13G2 Nx=1
XQF[1] clean follower vbce vss npn13G2 Nx=1
XQF[0] clean follower vbce vss npn13G2 Nx=1
XCC1 collector vss cap_cmim w={cc1} l={cc1} m=1
XRA vdd reference vss rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRB reference vss vss rppd w=0.5e-6 l=78.5e-6 m=1 b=0
XRC vcas sense vss rppd w=0.5e-6 l=39.1e-6 m=1 b=0
XRD sense vss vss rppd w=0.5e-6 l=78.5e-6 m=1 b=0
XQI1 gate reference tail vss npn13G2 Nx=1
XQI2 load sense tail vss npn13G2 Nx=1
XML1 gate gate vdd vdd sg13_hv_pmos w=15u l=1u ng=3 m=1
XML2 load load vdd vdd sg13_hv_pmos w=15u l=1u ng=3 m=1
XMPASS vcas gate vdd vdd sg13_hv_pmos w=240u l=1u ng=48 m=1
XCR1 vcas vss cap_cmim w=146e-6 l=146e-6 m=1
XCR2 vcas vss cap_cmim w=146e-6 l=146e-6 m=1
XMSTART vdd vdd vcas vss sg13_hv_nmos w=300u l=0.45u ng=60 m=1
XMSTARTC vdd vdd collector vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XQD vbdet vbdet emitter vss npn13G2 Nx=1
XRE emitter vss vss rppd w=1e-6 l=3.6e-6 m=1 b=0
XCD vbdet vss cap_cmim w=26e-6 l=26e-6 m=1
XCW1 pbias vss cparasitic C=5f
XCW2 collector vss cparasitic C=5f
XCW3 follower vss cparasitic C=5f
XCW4 base vss cparasitic C=5f
XCW5 cascode vss cparasitic C=5f
XCW6 reference vss cparasitic C=5f
XCW7 sense vss cparasitic C=5f
XCW8 gate vss cparasitic C=5f
XCW9 load vss cparasitic C=5f
XCW10 tail vss cparasitic C=5f
XCW11 emitter vss cparasitic C=5f
XMP3 widlar pbias vdd vdd sg13_hv_pmos w=100u l=1u ng=10 m=1
XMP6 widlar ptat vdd vdd sg13_hv_pmos w=50u l=0.5u ng=10 m=1
XQW1 widlar widlar vss vss npn13G2 Nx=1
XQW2[7] drop widlar degen vss npn13G2 Nx=1
XQW2[6] drop widlar degen vss npn13G2 Nx=1
XQW2[5] drop widlar degen vss npn13G2 Nx=1
XQW2[4] drop widlar degen vss npn13G2 Nx=1
XQW2[3] drop widlar degen vss npn13G2 Nx=1
XQW2[2] drop widlar degen vss npn13G2 Nx=1
XQW2[1] drop widlar degen vss npn13G2 Nx=1
XQW2[0] drop widlar degen vss npn13G2 Nx=1
XRW degen vss vss rppd w=4e-6 l=5.6e-6 m=1 b=0
XRH ptat drop vss rppd w=0.5e-6 l=4.7e-6 m=1 b=0
XMP4 ptat ptat vdd vdd sg13_hv_pmos w=50u l=0.5u ng=10 m=1
XCPT ptat vdd cap_cmim w=26e-6 l=26e-6 m=1
XMP5 collector pbias vdd vdd sg13_hv_pmos w=50u l=1u ng=5 m=1
XRQ vdd clean vss rppd w=2e-6 l={rql} m=1 b=0
XCQ clean vss cap_cmim w={cqw} l={cqw} m=1
XCW12 widlar vss cparasitic C=5f
XCW13 degen vss cparasitic C=5f
XCW14 drop vss cparasitic C=5f
XCW15 ptat vss cparasitic C=5f
XCW16 clean vss cparasitic C=5f
RINJ vdd inject {rinj}
XCINJ inject vss cap_cmim w={cinj} l={cinj} m=1
XCFT inject base cap_cmim w={cft} l={cft} m=1
XRPE pair_emitter vss vss rppd w=100e-6 l=0.9e-6 m=1 b=0
XCVB vbce vbd cap_cmim w={cvb} l={cvb} m=1
RVB vbd vss {rvb}
XCPB pbias vdd cap_cmim w={cpb} l={cpb} m=1
.ends
