# The abutting Metal2 VDDL pins of the shifter column already form the line that the strap of pdn.tcl draws
# over them, so the strap's own wire goes and the via stacks that pdngen placed on it to the Metal4 strap stay.
# OpenROAD 26Q2's placement check (DPL-0010) refuses a power stripe over a cell with pins on the same layer,
# whatever the nets, and it stops detailed placement and the filler step otherwise.
set block [ord::get_db_block]
set vddl [$block findNet VDDL]
if {$vddl ne "NULL"} {
    foreach swire [$vddl getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal2"} {
                odb::dbSBox_destroy $box
            }
        }
    }
}

# Every supply pin of every instance is on its net, and every shape of each supply net is connected; anything
# else stops the flow. check_power_grid alone passed shifters whose supply pins were on no net at all.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {$type ne "POWER" && $type ne "GROUND"} {
            continue
        }
        set name [[$iterm getMTerm] getName]
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getName] ne $name} {
            utl::error FLW 731 "the supply pin [$inst getName]/$name is not on the net $name"
        }
    }
}
foreach net {VDDH VSS VDDL} {
    if {[$block findNet $net] eq "NULL"} {
        continue
    }
    if {[catch {check_power_grid -net $net -error_file $::env(REPORTS_DIR)/grid_$net.rpt} problem]} {
        utl::error FLW 732 "check_power_grid on $net: $problem"
    }
}
