* ==============================================================================
* not_mos.spice                    instance of a cell instead of a transistor
* ==============================================================================
.subckt buf_x1 A Y VDD VSS
XMN1 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XU1 A z VDD VSS inv_x1
.ends buf_x1
