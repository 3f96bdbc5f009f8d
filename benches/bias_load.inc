* A section as the bias block sees it. Each CE of 16 instances is two Nx=8
* devices and each cascode of 4 one Nx=4 device, because four whole sections
* would take the detector benches past a minute a run.
.subckt section_load pc pi vcf vcr vbce vss
xforward1 xf bf vss vss npn13G2 Nx=8
xforward2 xf bf vss vss npn13G2 Nx=8
xforwardcascode pi cbf xf vss npn13G2 Nx=4
xreverse1 xr br vss vss npn13G2 Nx=8
xreverse2 xr br vss vss npn13G2 Nx=8
xreversecascode pc cbr xr vss npn13G2 Nx=4
xc1f pc bf cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1r pi br cap_cmim w=11.5e-6 l=11.5e-6 m=1
xrbf1 vbce mf vss rppd w=1.48e-6 l=0.5e-6 m=1 b=0
xrbf2 mf bf vss rppd w=1e-6 l=1.8e-6 m=1 b=0
xcmf mf vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
xrbr1 vbce mr vss rppd w=1.48e-6 l=0.5e-6 m=1 b=0
xrbr2 mr br vss rppd w=1e-6 l=1.8e-6 m=1 b=0
xcmr mr vss cap_cmim w=51.6e-6 l=51.6e-6 m=1
xrcf vcf cbf vss rppd w=2e-6 l=0.7e-6 m=1 b=0
xcbf cbf dbf cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrdf dbf vss vss rppd w=11.5e-6 l=0.5e-6 m=1 b=0
xrcr vcr cbr vss rppd w=2e-6 l=0.7e-6 m=1 b=0
xcbr cbr dbr cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrdr dbr vss vss rppd w=11.5e-6 l=0.5e-6 m=1 b=0
.ends section_load

* bias block with its bench reference and four sections in a divider state,
* forward pairs active and reverse CEs idle, on a supply of their own
vsections sections_source 0 {vdd}
rsections sections_source sections 0.2
iref vdd iref 100u
xbias iref vdd vbce vcas vbdet 0 bias
xforward cf 0 vcas vcas sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse cr vdd 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xsection1 sections sections cf cr vbce 0 section_load
xsection2 sections sections cf cr vbce 0 section_load
xsection3 sections sections cf cr vbce 0 section_load
xsection4 sections sections cf cr vbce 0 section_load
