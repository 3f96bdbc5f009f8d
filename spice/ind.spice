* Lumped inductor with series and parallel loss, Q = 10 at 10 GHz

* The reactance at 10 GHz is X0 = 2 pi 10 GHz L. Series loss X0/40 and
* parallel loss 40 X0/3 share the 0.1 loss tangent as 1 to 3, so Q is 7
* at 2 and 16 GHz and peaks at 11.5. The stability bench changes
* ind_series and ind_parallel to keep Q at 10 or more up to 40 GHz.
.param ind_series=40 ind_parallel={40/3}

.subckt ind a b vss L=1n
rs a mid {6.2831853e10*L/ind_series}
l1 mid b {L}
rp a b {6.2831853e10*L*ind_parallel}
ca a vss {5e-15*L/1e-9}
cb b vss {5e-15*L/1e-9}
.ends ind
