# standby leakage of a level shifter for a Liberty test
cell LSLC_X1
corner typ_1p20V_3p30V_25C
standby {high 4e-12 low 6e-12}
