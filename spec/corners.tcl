# spec/corners.tcl -- corner table of record: name -> model section, supply (V),
# temperature (C), RC corner and the OpenRCX rule file that goes with it.
# Characterization, the Liberty files, the ripple bench and the block's timing all read it.
namespace eval zc {
    variable corners {
        tt_025C_1v80 {models tt vdd 1.80 temp 25  rc nom rcx rules.openrcx.sky130A.nom.calibre hdlib sky130_fd_sc_hd__tt_025C_1v80.lib}
        ss_100C_1v60 {models ss vdd 1.60 temp 100 rc max rcx rules.openrcx.sky130A.max.calibre hdlib sky130_fd_sc_hd__ss_100C_1v60.lib}
    }
}
