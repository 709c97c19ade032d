* ==============================================================================
* nor5_x1.spice                    five-input nor, x1
* ==============================================================================
.subckt nor5_x1 A B C D E Y VDD VSS

* pull-down: five in parallel
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN4 Y D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 Y E VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* pull-up: five in series, at the widest PMOS of the row
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 p2 B p1  VDD sg13_lv_pmos w=1.24u l=0.13u
XMP3 p3 C p2  VDD sg13_lv_pmos w=1.24u l=0.13u
XMP4 p4 D p3  VDD sg13_lv_pmos w=1.24u l=0.13u
XMP5 Y  E p4  VDD sg13_lv_pmos w=1.24u l=0.13u

.ends nor5_x1
