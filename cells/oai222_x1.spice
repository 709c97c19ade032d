* ==============================================================================
* oai222_x1.spice                  or-and-invert of three pairs, x1
* ==============================================================================
* Y = !((A1 + A2)(B1 + B2)(C1 + C2))
.subckt oai222_x1 A1 A2 B1 B2 C1 C2 Y VDD VSS

* pull-down: three parallel pairs in series
XMN1 Y  A1 n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y  A2 n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n1 B1 n2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n1 B2 n2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 n2 C1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 n2 C2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* pull-up: three series pairs in parallel
XMP1 Y  A1 pa  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 pa A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y  B1 pb  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 pb B2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y  C1 pc  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 pc C2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends oai222_x1
