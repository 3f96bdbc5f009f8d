dinsplit S-parameters in every state but off
.include spice/dinsplit.spice
.include benches/states.inc
.include benches/package.inc

* Supplies and ground behind their packages, so the two paths share a real
* supply and ground network. Node 0 is the chip's ground, where the ports
* are referenced, and the board's ground lies behind the ground package.
vdd vdd_pad board {vdd}
xpackage_vdd vdd_pad vdd supply_package
vddl vddl_pad board {vddl}
xpackage_vddl vddl_pad vddl supply_package
xpackage_vss board 0 ground_package
iref vdd iref 100u

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50

xdut p1 p2 p3 vdd vddl 0 iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

.control
set num_threads=1
let gain = 1000
let vl = @vddl[dc]
let isolation = 1000
let loss = 1000
let k = 1

* OFF first
op
let bias_qc = v(xdut.xbias.collector) - v(xdut.xbias.cascode)
let bias_qf = v(vdd) - v(xdut.vbce)
let bias_qi = v(xdut.xbias.gate) - v(xdut.xbias.tail)
echo "bias Vce (V): reference cascode $&bias_qc, pair $&v(xdut.xbias.cascode), helper follower $&bias_qf, vcas amplifier $&bias_qi, vbdet diode $&v(xdut.vbdet)"

* States 1 to 6, each with its curves for the datasheet. Return loss counts
* from 3 GHz, the third point on.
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
  echo "state $&k Vce (V): CE a1 $&v(xdut.xcore_a1.xf) $&v(xdut.xcore_a1.xr), a2 $&v(xdut.xcore_a2.xf) $&v(xdut.xcore_a2.xr), b1 $&v(xdut.xcore_b1.xf) $&v(xdut.xcore_b1.xr), b2 $&v(xdut.xcore_b2.xf) $&v(xdut.xcore_b2.xr)"
  let cas_a1 = v(xdut.a1) - v(xdut.xcore_a1.xf)
  let cas_a2 = v(xdut.a2) - v(xdut.xcore_a2.xf)
  let cas_c1 = v(xdut.c1) - v(xdut.xcore_a1.xr)
  let cas_c2 = v(xdut.c2) - v(xdut.xcore_a2.xr)
  echo "state $&k Vce (V): forward cascodes a1 $&cas_a1 a2 $&cas_a2, reverse cascodes a1 $&cas_c1 a2 $&cas_c2"
  sp lin 29 2e9 16e9
  set number = "$&k"
  set wr_singlescale
  set wr_vecnames
  wrdata sparam_state_{$number}.dat db(s_2_1) db(s_1_2) db(s_3_1) db(s_1_3) db(s_2_3) db(s_3_2) db(s_1_1) db(s_2_2) db(s_3_3)
  if fav[k] > 0
    let gain = min(gain, vecmin(db(s_2_1)))
  end
  if fbv[k] > 0
    let gain = min(gain, vecmin(db(s_3_1)))
  end
  if rav[k] > 0
    let gain = min(gain, vecmin(db(s_1_2)))
  end
  if rbv[k] > 0
    let gain = min(gain, vecmin(db(s_1_3)))
  end
  if sav[k] + sbv[k] < 2
    let isolation = min(isolation, -max(vecmax(db(s_2_3)), vecmax(db(s_3_2))))
  end
  let loss = min(loss, -vecmax(db(s_1_1[2,28])))
  let loss = min(loss, -vecmax(db(s_2_2[2,28])))
  let loss = min(loss, -vecmax(db(s_3_3[2,28])))
  echo "state $&k: gain $&gain isolation $&isolation return loss $&loss"
  let k = k + 1
end

let gain_min_db = gain
let isolation_min_db = isolation
let return_loss_min_db = loss
print gain_min_db isolation_min_db return_loss_min_db
.endc
.end
