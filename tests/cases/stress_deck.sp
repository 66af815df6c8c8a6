stress test deck: two devices in a subcircuit, one at the top
.include stress_cell.spice
Xa n1 n2 0 pair
XMtop n2 n1 0 0 sg13_lv_nmos w=1u l=0.13u
.control
run
.endc
.end
