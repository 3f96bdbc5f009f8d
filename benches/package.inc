* Package of the supply and ground pads: bond wire and pad
.subckt supply_package pad chip
rbond pad wire 0.5
lbond wire chip 1n
.ends supply_package

* Ground has two bond wires
.subckt ground_package pad chip
rbond pad wire 0.25
lbond wire chip 0.5n
.ends ground_package
