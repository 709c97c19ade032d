* ==============================================================================
* th22s_x1.spice                   TH22 threshold gate with set to DATA, x1
* ==============================================================================
* Y goes to DATA when SET is high or A and B are DATA, and to NULL when SET is
* low and A and B are NULL; between the two it holds. A PMOS on SET cuts the
* reset stack and the hold-NULL path at their common head while an NMOS on
* SET pulls z low, so set never fights a hold device that is on.
.subckt th22s_x1 A B SET Y VDD VSS

* set: A B, and SET forcing
XMN1 z  A  sn  VSS sg13_lv_nmos w=0.40u l=0.13u
XMN2 sn B  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMN3 z  SET VSS VSS sg13_lv_nmos w=0.52u l=0.13u

* reset: !A !B, cut by SET
XMP1 z  A  sp  VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 sp B  sr  VDD sg13_lv_pmos w=1.24u l=0.13u
XMP3 sr SET VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* hold DATA: Y and any input DATA
XMN4 z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 hn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN6 hn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL: Y NULL and any input NULL, cut by SET
XMP4 z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP5 hp A sr  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 hp B sr  VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN7 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP7 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th22s_x1
