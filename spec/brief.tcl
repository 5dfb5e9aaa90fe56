# spec/brief.tcl -- the user's brief as data (issue 5).  UNMET.md lists every item
# below that is not built yet, and every figure target of spec/targets.tcl that the
# carry report misses (tcl/report/brief.tcl evaluates it; tcl/report/check.tcl
# checks UNMET.md row by row).
#
# An item is built when every one of its gates exists and passes: each gate is a
# regexp (anchored by the evaluator) that must match at least one registered check
# (tests/registry.tcl), and every check it matches must pass in the run.  CELL in a
# gate stands for the item's name.  A cell counts only while it is in the one cell
# list (zc::cells, tcl/env.tcl).
namespace eval zc {
    # the gates every cell passes: DRC between taps and in the abutment array (both
    # engines), extraction, LVS, extracted simulation against its model, views
    # regenerated and checked against the independent bench, no kit copy
    variable cell_gates {
        drc\.magic\.cells  drc\.klayout\.cells
        extract\.CELL\.rc  lvs\.CELL  sim\.CELL\.exhaustive
        views\.lef\.same  views\.lef\.pins_on_shapes
        views\.lib\.tt_025C_1v80\.same  views\.lib\.ss_100C_1v60\.same
        views\.arc\.tt_025C_1v80  views\.arc\.ss_100C_1v60
        views\.specify  views\.sta  xor\.cells
    }
    # the damage kinds of the brief that every cell must be shown to catch, each with
    # the damaged-copy checks that prove it for one cell
    variable damage_kinds {
        spacing {
            what "a spacing rule cut, caught by Magic and by KLayout DRC"
            gates {drc\.magic\.[a-z_]*spacing\.CELL  drc\.klayout\.[a-z_]*spacing\.CELL}
        }
        only_contact {
            what "the only contact of a node removed, caught by LVS"
            gates {lvs\.CELL\.only_contact}
        }
        swap_or_cut {
            what "inputs swapped or an inner node cut, caught by LVS or the extracted simulation"
            gates {(lvs|sim)\.CELL\.(swap|cut)_[a-z_]+}
        }
        lef_pin {
            what "a LEF pin moved off its shape"
            gates {views\.lef\.moved_pin\.CELL\.[a-z]+}
        }
        delay_halved {
            what "a Liberty delay halved, caught by the regeneration compare and the bench"
            gates {views\.lib\.CELL\.[a-z_]*halved  views\.arc\.CELL\.[a-z_]*halved}
        }
        rise_fall_swapped {
            what "a Liberty arc's rise and fall swapped"
            gates {views\.lib\.CELL\.[a-z_]*rise_fall_swapped  views\.arc\.CELL\.[a-z_]*rise_fall_swapped}
        }
        sense_flipped {
            what "a Liberty timing sense flipped"
            gates {views\.lib\.CELL\.[a-z_]*sense_flipped  views\.arc\.CELL\.[a-z_]*sense_flipped}
        }
        max_for_min {
            what "a Liberty table holding the best side state instead of the worst"
            gates {views\.lib\.CELL\.min_for_max  views\.arc\.CELL\.min_for_max}
        }
        specify {
            what "a specify delay different from the Liberty"
            gates {views\.specify\.CELL\.changed}
        }
    }
    # the brief, in its order: KIND NAME {what TEXT gates {REGEXP ...}}
    # (cells also take cell_gates and, once built, every damage kind)
    variable brief {
        cell zocarry__mfa_even_1 {
            what "mirror full adder, even bit: COUT_N from the true carry (inversion property, no inverter in the carry path)"
            gates {}
        }
        cell zocarry__mfa_odd_1 {
            what "mirror full adder, odd bit: COUT from the inverted carry (the even cell's twin)"
            gates {}
        }
        view li1_pins {
            what "every signal pin of every cell has a LEF port on li1 where a router lands an mcon clear of the cell's own met1"
            gates {views\.lef\.li1_ports}
        }
        cell zocarry__mcc4_1 {
            what "static 4-bit Manchester carry section with its buffer"
            gates {}
        }
        proof mcc4_exhaustive {
            what "exhaustive ngspice vectors on the static Manchester section against its model"
            gates {sim\.zocarry__mcc4_1\.exhaustive}
        }
        proof mcc4_swap_pg {
            what "a Manchester section copy with P and G of one bit swapped must fail"
            gates {sim\.zocarry__mcc4_1\.swap_pg}
        }
        cell zocarry__cbyp4_1 {
            what "4-bit carry-bypass mux, select P0P1P2P3"
            gates {}
        }
        proof cbyp4_exhaustive {
            what "exhaustive ngspice vectors on the bypass mux against its model"
            gates {sim\.zocarry__cbyp4_1\.exhaustive}
        }
        proof cbyp4_select_tied {
            what "a bypass-mux copy with its select tied to a data input must fail"
            gates {sim\.zocarry__cbyp4_1\.select_tied}
        }
        cell zocarry__csel2_1 {
            what "carry-select 2:1 mux"
            gates {}
        }
        block rca4 {
            what "4-bit ripple of the mirror pair, routed in OpenROAD and signed off"
            gates {block\.route  block\.timing  block\.drc_magic  block\.drc_klayout  block\.lvs}
        }
        block cba16 {
            what "16-bit carry-bypass adder of these cells, routed in OpenROAD and signed off"
            gates {block\.cba16\.route  block\.cba16\.timing  block\.cba16\.drc_magic  block\.cba16\.drc_klayout  block\.cba16\.lvs}
        }
        block every_row_cell {
            what "a routed block set that uses every row cell of the library"
            gates {block\.uses_every_cell}
        }
        block csa32 {
            what "32-bit square-root carry-select adder, stages 3,4,5,6,7,7, routed"
            gates {block\.csa32\.route  block\.csa32\.timing  block\.csa32\.lvs}
        }
        cell zocarry__inc4_1 {
            what "incrementer"
            gates {}
        }
        cell zocarry__dmcc4_1 {
            what "dynamic Manchester carry chain (clocked, with keeper) with its sequential Liberty arcs"
            gates {views\.lib\.zocarry__dmcc4_1\.sequential}
        }
        proof dmcc4_exhaustive {
            what "exhaustive ngspice vectors on the dynamic Manchester chain against its model"
            gates {sim\.zocarry__dmcc4_1\.exhaustive}
        }
        proof dmcc4_keeper_margin {
            what "the dynamic chain's keeper-margin test"
            gates {sim\.zocarry__dmcc4_1\.keeper_margin}
        }
    }
}
