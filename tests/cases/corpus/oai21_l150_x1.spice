* ==============================================================================
* oai21_l150_x1.spice              survey input: oai21 at 0.15 um channel length
* ==============================================================================
.subckt oai21_l150_x1 A1 A2 B1 Y VDD VSS
XMN1 n1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.15u
XMN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.15u
XMN3 Y  B1 n1  VSS sg13_lv_nmos w=0.74u l=0.15u
XMP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u
XMP2 Y  A2 p1  VDD sg13_lv_pmos w=1.12u l=0.15u
XMP3 Y  B1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u
.ends oai21_l150_x1
