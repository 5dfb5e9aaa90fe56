# tests/cases/issue2_spec.tcl -- the block's constraints as issue 2 states them, typed
# from the issue (not read from the project's files).  tcl/block/spec_check.tcl
# compares what the project applies against these values.
namespace eval issue2 {
    variable sdc {
        clock_name      clk
        clock_port      clk
        period          4.0
        uncertainty     0.10
        input_delay     0.80
        output_delay    0.80
        driving_cell    sky130_fd_sc_hd__buf_2
        load            0.005
        derate_early    0.95
        derate_late     1.05
        max_transition  1.5
        max_fanout      10
    }
    # corner -> device models, supply (V), temperature (C), Liberty corner of the kit and
    # our cells, RC corner and its OpenRCX rule file
    variable corners {
        tt_025C_1v80 {models tt vdd 1.80 temp 25  liberty tt_025C_1v80 rc nom rcx rules.openrcx.sky130A.nom.calibre}
        ss_100C_1v60 {models ss vdd 1.60 temp 100 liberty ss_100C_1v60 rc max rcx rules.openrcx.sky130A.max.calibre}
    }
    # flow settings: OR_SEED must be set to a fixed integer
    variable flow {
        SYNTH_ARGS        -noabc
        BUFFER_PORTS_ARGS {-buffer_cell sky130_fd_sc_hd__buf_2}
    }
}
