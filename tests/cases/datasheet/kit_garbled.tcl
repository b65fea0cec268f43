# comparison figures cut short, for a datasheet test
shifters {cold {LSLC_X1 {area_um2 162.086
