* ==============================================================================
* th22_x2.spice                    static TH22 threshold gate, x2 drive
* ==============================================================================
.subckt th22_x2 A B Y VDD VSS

* set
XMN1 z  A sn  VSS sg13_lv_nmos w=0.64u l=0.13u
XMN2 sn B VSS VSS sg13_lv_nmos w=0.64u l=0.13u

* reset
XMP1 z  A sp  VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 sp B VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* hold DATA
XMN3 z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN4 hn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 hn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL
XMP3 z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP4 hp A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP5 hp B VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output: two fingers of th22_x1's inverter
XMN6 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP6 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP7 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th22_x2
