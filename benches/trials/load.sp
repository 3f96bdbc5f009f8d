bias load trial: four section loads against one load of four sections' devices
.include benches/bias_load.inc

* one load for four sections: the CE of 64 instances as one Nx=64 device, the cascode
* of 16 as one Nx=16, and each passive four times between the shared nodes
.subckt four_sections pc pi vcf vcr vbce vss
xforward xf bf vss vss npn13G2 Nx=64
xforwardcascode pi cbf xf vss npn13G2 Nx=16
xreverse xr br vss vss npn13G2 Nx=64
xreversecascode pc cbr xr vss npn13G2 Nx=16
xc1f1 pc bf cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1f2 pc bf cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1f3 pc bf cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1f4 pc bf cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1r1 pi br cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1r2 pi br cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1r3 pi br cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc1r4 pi br cap_cmim w=11.5e-6 l=11.5e-6 m=1
xrbf1 vbce mf vss rppd w={4*1.48e-6} l=0.5e-6 m=1 b=0
xrbf2 mf bf vss rppd w=4e-6 l=1.8e-6 m=1 b=0
xcmf mf vss cap_cmim w=103.2e-6 l=103.2e-6 m=1
xrbr1 vbce mr vss rppd w={4*1.48e-6} l=0.5e-6 m=1 b=0
xrbr2 mr br vss rppd w=4e-6 l=1.8e-6 m=1 b=0
xcmr mr vss cap_cmim w=103.2e-6 l=103.2e-6 m=1
xrcf vcf cbf vss rppd w=8e-6 l=0.7e-6 m=1 b=0
xcbf cbf dbf cap_cmim w=36.4e-6 l=36.4e-6 m=1
xrdf dbf vss vss rppd w=46e-6 l=0.5e-6 m=1 b=0
xrcr vcr cbr vss rppd w=8e-6 l=0.7e-6 m=1 b=0
xcbr cbr dbr cap_cmim w=36.4e-6 l=36.4e-6 m=1
xrdr dbr vss vss rppd w=46e-6 l=0.5e-6 m=1 b=0
.ends four_sections

vsections_b sections_b_source 0 {vdd}
rsections_b sections_b_source sections_b 0.2
iref_b vdd_b iref_b 100u
vdd_b vdd_b 0 {vdd}
xbias_b iref_b vdd_b vbce_b vcas_b vbdet_b 0 bias
xforward_b cf_b 0 vcas_b vcas_b sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse_b cr_b vdd_b 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xsections_b sections_b sections_b cf_b cr_b vbce_b 0 four_sections
vdd vdd 0 {vdd}

* four sections, each CE one Nx=16 device
.subckt one_device pc pi vcf vcr vbce vss
xforward xf bf vss vss npn13G2 Nx=16
xforwardcascode pi cbf xf vss npn13G2 Nx=4
xreverse xr br vss vss npn13G2 Nx=16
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
.ends one_device
vsections_c sections_c_source 0 {vdd}
rsections_c sections_c_source sections_c 0.2
iref_c vdd_c iref_c 100u
vdd_c vdd_c 0 {vdd}
xbias_c iref_c vdd_c vbce_c vcas_c vbdet_c 0 bias
xforward_c cf_c 0 vcas_c vcas_c sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse_c cr_c vdd_c 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xsection_c1 sections_c sections_c cf_c cr_c vbce_c 0 one_device
xsection_c2 sections_c sections_c cf_c cr_c vbce_c 0 one_device
xsection_c3 sections_c sections_c cf_c cr_c vbce_c 0 one_device
xsection_c4 sections_c sections_c cf_c cr_c vbce_c 0 one_device

* the four loads again, through meters on vbce and vcas
vsections_d sections_d_source 0 {vdd}
rsections_d sections_d_source sections_d 0.2
iref_d vdd_d iref_d 100u
vdd_d vdd_d 0 {vdd}
xbias_d iref_d vdd_d vbce_d vcas_d vbdet_d 0 bias
vmeter_bias_d vbce_d vbce_load_d 0
vmeter_cas_d vcas_d vcas_load_d 0
xforward_d cf_d 0 vcas_load_d vcas_load_d sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse_d cr_d vdd_d 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xsection_d1 sections_d sections_d cf_d cr_d vbce_load_d 0 section_load
xsection_d2 sections_d sections_d cf_d cr_d vbce_load_d 0 section_load
xsection_d3 sections_d sections_d cf_d cr_d vbce_load_d 0 section_load
xsection_d4 sections_d sections_d cf_d cr_d vbce_load_d 0 section_load
vsections_e sections_e_source 0 {vdd}
rsections_e sections_e_source sections_e 0.2
iref_e vdd_e iref_e 100u
vdd_e vdd_e 0 {vdd}
xbias_e iref_e vdd_e vbce_e vcas_e vbdet_e 0 bias
vmeter_bias_e vbce_e vbce_load_e 0
vmeter_cas_e vcas_e vcas_load_e 0
xforward_e cf_e 0 vcas_load_e vcas_load_e sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xreverse_e cr_e vdd_e 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xsections_e sections_e sections_e cf_e cr_e vbce_load_e 0 four_sections

.control
set num_threads=1
op
let sections_ma = -i(vsections)*1e3
let merged_ma = -i(vsections_b)*1e3
let one_device_ma = -i(vsections_c)*1e3
let supply_one_ma = -i(vdd_c)*1e3
let bias_four_ua = i(vmeter_bias_d)*1e6
let bias_merged_ua = i(vmeter_bias_e)*1e6
let cas_four_ua = i(vmeter_cas_d)*1e6
let cas_merged_ua = i(vmeter_cas_e)*1e6
let supply_ma = -i(vdd)*1e3
let supply_merged_ma = -i(vdd_b)*1e3
let vbce_four = v(vbce)
let vbce_merged = v(vbce_b)
let vcas_four = v(vcas)
let vcas_merged = v(vcas_b)
let vbdet_four = v(vbdet)
let vbdet_merged = v(vbdet_b)
print bias_four_ua bias_merged_ua cas_four_ua cas_merged_ua sections_ma merged_ma one_device_ma supply_one_ma supply_ma supply_merged_ma vbce_four vbce_merged vcas_four vcas_merged vbdet_four vbdet_merged
.endc
.end
