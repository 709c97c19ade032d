* ==============================================================================
* nand5_x1.spice                   five-input nand, x1
* ==============================================================================
.subckt nand5_x1 A B C D E Y VDD VSS

* pull-down: five in series
XMN1 Y  A n1  VSS sg13_lv_nmos w=0.96u l=0.13u
XMN2 n1 B n2  VSS sg13_lv_nmos w=0.96u l=0.13u
XMN3 n2 C n3  VSS sg13_lv_nmos w=0.96u l=0.13u
XMN4 n3 D n4  VSS sg13_lv_nmos w=0.96u l=0.13u
XMN5 n4 E VSS VSS sg13_lv_nmos w=0.96u l=0.13u

* pull-up: five in parallel
XMP1 Y A VDD VDD sg13_lv_pmos w=0.46u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.46u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=0.46u l=0.13u
XMP4 Y D VDD VDD sg13_lv_pmos w=0.46u l=0.13u
XMP5 Y E VDD VDD sg13_lv_pmos w=0.46u l=0.13u

.ends nand5_x1
