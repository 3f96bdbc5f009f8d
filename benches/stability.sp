dinsplit mu of every port pair in every state, 0.1 to 40 GHz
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

* ports; the third port of each pair stays in its 50 ohm
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50

xdut p1 p2 p3 vdd vddl 0 iref fwd_a rev_a fwd_b rev_b sw_a sw_b det_p det_n det_hi dinsplit

.control
set num_threads=1
let mu = 1000
let mu_mixed = 1000
let k = 0
let vl = @vddl[dc]

* Two passes: the specified inductor loss, then inductors whose Q stays at
* 10 or more from 10 to 40 GHz, because the low Q of the first model above
* 16 GHz damps exactly where a distributed amplifier tends to oscillate.
let pass = 0
while pass < 2
  if pass = 1
    alterparam ind_series = 10
    alterparam ind_parallel = 1e6
    reset
  end
  let k = 0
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
    sp dec 40 0.1e9 40e9

    * mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
    let d = s_1_1*s_2_2 - s_1_2*s_2_1
    let mu12 = vecmin((1 - mag(s_1_1)^2)/(mag(s_2_2 - d*conj(s_1_1)) + mag(s_1_2*s_2_1)))
    let d = s_1_1*s_3_3 - s_1_3*s_3_1
    let mu13 = vecmin((1 - mag(s_1_1)^2)/(mag(s_3_3 - d*conj(s_1_1)) + mag(s_1_3*s_3_1)))
    let d = s_2_2*s_3_3 - s_2_3*s_3_2
    let mu23 = vecmin((1 - mag(s_2_2)^2)/(mag(s_3_3 - d*conj(s_2_2)) + mag(s_2_3*s_3_2)))
    let mu = min(mu, min(mu12, min(mu13, mu23)))
    echo "pass $&pass state $&k: mu 1-2 $&mu12 1-3 $&mu13 2-3 $&mu23"
    let k = k + 1
  end

  * Words that no state uses: one path forward, the other reverse, both switches open.
  * Their mu is printed beside the states' and judged by no row.
  foreach word 1 2
    let x = ($word - 1)*vl
    alter vfa dc = $&x
    alter vrb dc = $&x
    let x = (2 - $word)*vl
    alter vra dc = $&x
    alter vfb dc = $&x
    alter vsa dc = 0
    alter vsb dc = 0
    sp dec 40 0.1e9 40e9
    let d = s_1_1*s_2_2 - s_1_2*s_2_1
    let mu12 = vecmin((1 - mag(s_1_1)^2)/(mag(s_2_2 - d*conj(s_1_1)) + mag(s_1_2*s_2_1)))
    let d = s_1_1*s_3_3 - s_1_3*s_3_1
    let mu13 = vecmin((1 - mag(s_1_1)^2)/(mag(s_3_3 - d*conj(s_1_1)) + mag(s_1_3*s_3_1)))
    let d = s_2_2*s_3_3 - s_2_3*s_3_2
    let mu23 = vecmin((1 - mag(s_2_2)^2)/(mag(s_3_3 - d*conj(s_2_2)) + mag(s_2_3*s_3_2)))
    let mu_mixed = min(mu_mixed, min(mu12, min(mu13, mu23)))
    echo "pass $&pass mixed word $word: mu 1-2 $&mu12 1-3 $&mu13 2-3 $&mu23"
  end
  let pass = pass + 1
end

let mu_min = mu
print mu_min mu_mixed
.endc
.end
