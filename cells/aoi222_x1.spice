* ==============================================================================
* aoi222_x1.spice                  and-or-invert Y = !(A1 A2 + B1 B2 + C1 C2), x1
* ==============================================================================
.subckt aoi222_x1 A1 A2 B1 B2 C1 C2 Y VDD VSS

* pull-down: three pairs in parallel
XMN1 Y  A1 na  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 na A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y  B1 nb  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 nb B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y  C1 nc  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 nc C2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* pull-up: three parallel pairs in series
XMP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 p2 B1 p1  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 p2 B2 p1  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y  C1 p2  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP6 Y  C2 p2  VDD sg13_lv_pmos w=1.12u l=0.13u

.ends aoi222_x1
