* ==============================================================================
* th33_x1.spice                    static TH33 threshold gate, x1 drive
* ==============================================================================
* Y goes to DATA when A, B and C are all DATA, and to NULL when all three are
* NULL; between the two it holds.
.subckt th33_x1 A B C Y VDD VSS

* set: A B C
XMN1 z  A n1  VSS sg13_lv_nmos w=0.60u l=0.13u
XMN2 n1 B n2  VSS sg13_lv_nmos w=0.60u l=0.13u
XMN3 n2 C VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* reset: !A !B !C
XMP1 z   A sp1 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 sp1 B sp2 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP3 sp2 C VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* hold DATA: Y and any input DATA
XMN4 z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 hn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN6 hn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN7 hn C VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL: Y NULL and any input NULL
XMP4 z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP5 hp A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 hp B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 hp C VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN8 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th33_x1
