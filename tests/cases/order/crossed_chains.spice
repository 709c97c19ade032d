* ==============================================================================
* crossed_chains.spice             chains whose gate orders differ, extra break wins
* ==============================================================================
.subckt crossed A B C Y VDD VSS
XMN1 Y  A n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B n2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y  B p1  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p1 A p2  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends crossed
