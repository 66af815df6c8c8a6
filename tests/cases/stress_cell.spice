* cell for the stress test deck: a PMOS from hi to mid, an NMOS from mid to lo
.subckt pair hi mid lo
XMp mid hi hi hi sg13_lv_pmos w=1u
+ l=0.13u
XMn mid inner lo lo sg13_lv_nmos w=1u l=0.13u
.ends pair
