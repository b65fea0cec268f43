* LSCONV_X1 trial sizing for the review cases, with the kit corners as sections

.lib tt
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.endl tt

.lib ss
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.endl ss

.lib cells

* keepers gated from the first stages, as in the plan
.subckt lsconv_plan A X VDDH VDDL VSS wn=2.6u wp=0.3u lp=0.4u wk1=0.15u wk2=0.15u

* input inverter
XMNI a_n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPI a_n A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* latch
XMN1 lat_n A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 lat a_n VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 lat lat_n VDDH VDDH sg13_hv_pmos w={wp} l={lp} ng=1 m=1
XMP2 lat_n lat VDDH VDDH sg13_hv_pmos w={wp} l={lp} ng=1 m=1

* keepers
XMK1 lat_n lat_nb VSS VSS sg13_hv_nmos w={wk1} l=10u ng=1 m=1
XMK2 lat lat_b VSS VSS sg13_hv_nmos w={wk2} l=10u ng=1 m=1

* first stages
XMN3 lat_b lat VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP3 lat_b lat VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMN4 lat_nb lat_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP4 lat_nb lat_n VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* output stage
XMN5 X lat_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP5 X lat_b VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends lsconv_plan

* keepers gated from the opposite latch node, the review's suggested fix
.subckt lsconv_fix A X VDDH VDDL VSS wn=2.6u wp=0.3u lp=0.4u wk1=0.15u wk2=0.15u
XMNI a_n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPI a_n A VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 lat_n A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 lat a_n VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 lat lat_n VDDH VDDH sg13_hv_pmos w={wp} l={lp} ng=1 m=1
XMP2 lat_n lat VDDH VDDH sg13_hv_pmos w={wp} l={lp} ng=1 m=1
XMK1 lat_n lat VSS VSS sg13_hv_nmos w={wk1} l=10u ng=1 m=1
XMK2 lat lat_n VSS VSS sg13_hv_nmos w={wk2} l=10u ng=1 m=1
XMN3 lat_b lat VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP3 lat_b lat VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMN4 lat_nb lat_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP4 lat_nb lat_n VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMN5 X lat_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP5 X lat_b VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends lsconv_fix

.endl cells
