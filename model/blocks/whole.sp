* whole circuit at 10 GHz in every state but off, the figure the model answers
.include benches/states.inc
.include benches/package.inc

vdd vdd_pad board {vdd}
xpackage_vdd vdd_pad vdd supply_package
vddl vddl_pad board {vddl}
xpackage_vddl vddl_pad vddl supply_package
xpackage_vss board 0 ground_package
iref vdd iref 100u

v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50

xdut p1 p2 p3 vdd vddl 0 iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

.control
set num_threads=1
let vl = @vddl[dc]
let k = 1
set numdgt=9
while k < 7
  let x = fav[k]*vl
  alter vfa dc = $&x
  let x = rav[k]*vl
  alter vra dc = $&x
  let x = fbv[k]*vl
  alter vfb dc = $&x
  let x = rbv[k]*vl
  alter vrb dc = $&x
  let x = sav[k]*vl
  alter vsa dc = $&x
  let x = sbv[k]*vl
  alter vsb dc = $&x
  op
  sp lin 1 10e9 10e9
  let word = 32*fav[k] + 16*rav[k] + 8*fbv[k] + 4*rbv[k] + 2*sav[k] + sbv[k]
  let s21_re = real(s_2_1)
  let s21_im = imag(s_2_1)
  let s12_re = real(s_1_2)
  let s12_im = imag(s_1_2)
  let s31_re = real(s_3_1)
  let s31_im = imag(s_3_1)
  let s13_re = real(s_1_3)
  let s13_im = imag(s_1_3)
  echo "whole_state $&word $&s21_re $&s21_im $&s12_re $&s12_im $&s31_re $&s31_im $&s13_re $&s13_im"
  let k = k + 1
end
.endc
