* ==============================================================================
* aoi21_lmix_x1.spice              survey input: aoi21 with mixed channel lengths
* ==============================================================================
* NMOS A1 and A2 at 0.18 um beside B1 at 0.13 um, PMOS A1 at 0.15 um.
.subckt aoi21_lmix_x1 A1 A2 B1 Y VDD VSS
XMN1 Y  A1 n1  VSS sg13_lv_nmos w=0.74u l=0.18u
XMN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.18u
XMN3 Y  B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u
XMP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y  B1 p1  VDD sg13_lv_pmos w=1.12u l=0.13u
.ends aoi21_lmix_x1
