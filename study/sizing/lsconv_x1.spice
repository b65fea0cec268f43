* LSCONV_X1 for the sizing study, with the latch PMOS pair MP1 = MP2 and the keepers as parameters

.subckt lsconv_x1 A X VDDH VDDL VSS wp=0.4u lp=0.4u ngp=1 wk1=0.3u lk1=10u wk2=0.3u lk2=10u keepers=0

* input inverter
XMNI a_n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPI a_n A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* pull-down pair and keepers
XMN1 lat_n A VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=4 m=1
XMN2 lat a_n VSS VSS sg13_hv_nmos w=3.2u l=0.45u ng=4 m=1
* keepers = 0 gates each keeper from the first stage of its own node, as in the trial. keepers = 1 gates MK2
* from lat_n instead, and keepers = 2 gates both from the opposite latch node.
.if (keepers == 1)
XMK1 lat_n lat_nb VSS VSS sg13_hv_nmos w={wk1} l={lk1} ng=1 m=1
XMK2 lat lat_n VSS VSS sg13_hv_nmos w={wk2} l={lk2} ng=1 m=1
.elseif (keepers == 2)
XMK1 lat_n lat VSS VSS sg13_hv_nmos w={wk1} l={lk1} ng=1 m=1
XMK2 lat lat_n VSS VSS sg13_hv_nmos w={wk2} l={lk2} ng=1 m=1
.else
XMK1 lat_n lat_nb VSS VSS sg13_hv_nmos w={wk1} l={lk1} ng=1 m=1
XMK2 lat lat_b VSS VSS sg13_hv_nmos w={wk2} l={lk2} ng=1 m=1
.endif

* latch PMOS
XMP1 lat lat_n VDDH VDDH sg13_hv_pmos w={wp} l={lp} ng={ngp} m=1
XMP2 lat_n lat VDDH VDDH sg13_hv_pmos w={wp} l={lp} ng={ngp} m=1

* first stages
XMN3 lat_b lat VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP3 lat_b lat VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN4 lat_nb lat_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP4 lat_nb lat_n VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1 m=1

* output stage
XMN5 X lat_b VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
XMP5 X lat_b VDDH VDDH sg13_hv_pmos w=1.6u l=0.45u ng=1 m=1
.ends lsconv_x1
