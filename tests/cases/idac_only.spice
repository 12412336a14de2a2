* a netlist with capacitance but no ilo_ring, for the run.sh tests
.subckt idac_copy out vss
Cw0 out vss 5e-15
.ends idac_copy
