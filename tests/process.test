source [file join [file dirname [info script]] .. study process run.tcl]

test process-1 {a met and a missed row are read with their figures} {
    row_lines "standby x: o1_x=3.3\nrow lsconv_x1_standby_hold, met on the schematic: 3.00749e-06 % (at most 10) at sf_1p08V_3p60V_125C; 3 values from 2e-08 to 3e-06\nrow lsconv_x1_powerup, missed on the schematic: 100 % (at most 10) at sf_1p08V_3p60V_m40C temp=-40 sample 1; 60 values from 0.0001 to 100, 30 outside\n"
} {{lsconv_x1_standby_hold met 3.00749e-06 % 10 sf_1p08V_3p60V_125C} {lsconv_x1_powerup missed 100 % 10 {sf_1p08V_3p60V_m40C temp=-40 sample 1}}}

test process-2 {output without a row line reads as no rows} {
    row_lines "Error: the bench did not run\n"
} {}

test process-3 {a row line with its figure garbled is not read} {
    row_lines "row lslc_x1_powerup, met on the schematic: 1.2.3 % at sf;\n"
} {}

test process-4 {a row of one corner ends without a count of values} {
    row_lines "row lslc_x1_standby_hold, met on the schematic: 2.28579e-08 % (at most 10) at sf_1p08V_3p60V_m40C\n"
} {{lslc_x1_standby_hold met 2.28579e-08 % 10 sf_1p08V_3p60V_m40C}}
