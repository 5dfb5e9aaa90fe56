# zocarry

Fast carry cells for SkyWater SKY130, drawn for `sky130_fd_sc_hd` rows: they sit in the
same 2.72 um rows on the `unithd` site, beside the kit's tap cells, and route with
OpenROAD. The first pair is a mirror full adder that uses the inversion property, so a
ripple carry passes one inverting gate per bit and no inverter:

| cell | function | transistors | width |
|---|---|---|---|
| `zocarry__mfa_even_1` | SUM = A^B^CI, COUT_N = !MAJ(A,B,CI) | 26 | 16 sites (7.36 um) |
| `zocarry__mfa_odd_1` | SUM = A^B^!CIN, COUT = MAJ(A,B,!CIN) (CIN is the even bit's COUT_N) | 28 | 18 sites (8.28 um) |

Chain them even, odd, even, odd ... (`blocks/rca4/rca4.v` shows how). Their figures, next
to the kit's `fa_1`, `maj3_1` and the `fahcon_1`/`fahcin_1` pair measured by the same
bench in the same run, are in [reports/carry.md](reports/carry.md).

[UNMET.md](UNMET.md) is the release gate: every figure target the report misses and every
cell, block, proof and damage test of the brief not built yet is a row of it, and no
release is cut while it holds one. It is generated (`make report`) from `spec/brief.tcl`
(the brief as data: each item with the checks that prove it) and the report's figures,
and checked row by row in CI (`report.unmet_*`).

## Two commands

On a fresh machine of the project's `chip` kind (Magic, netgen, KLayout, ngspice,
OpenROAD/OpenSTA, Yosys, Icarus Verilog and the sky130A kit in `/opt/pdk` come with it):

```sh
make          # draw the cells, extract, characterize, write lib/ and reports/ (kit sky130A)
make test     # rebuild everything in build/ and run every sign-off gate; ends "N passed, N failed"
```

On two cores CI (`.ci/run`, which is `make test` stage by stage) took 43.5 minutes
(2608 s, `taskset -c 0,1`, a fresh clone with the Manchester section in the library, another
run on the other cores for its first 24 minutes): views 2 s (the committed
characterization results are copied, not simulated), the independent bench 14 (the
section's every arc, 12-15 minutes of one core, and the mirror pair's), the carry report's
bench 6.6 and its cross-check 11, the routed block 1, the checks 10.7. The host's load moves
these times by up to 1.6x. Most of `make` is the same carry report bench and cross-check
(about 18 minutes of the run above).
`make help` lists every target. `PDK=... PDK_ROOT=...` choose the kit; a kit that
is not known or not installed stops every target with a line `nokit: ...` (exit 3 from
the Tcl drivers). CI runs `bash .ci/run`, which installs the system packages it uses, prints
`UNMET.md`, builds stage by stage (cells, extract, views, arcsim, report-figures,
report-cache, block) printing each stage's wall time, then runs the checks (`make test`)
and ends with `N passed, N failed`.

## What is where

| folder | holds |
|---|---|
| `cells/<cell>/` | `layout.tcl` (Magic Tcl that paints and labels the cell from scratch), `schematic.spice` (hand schematic, the LVS reference), `model.v` (functional Verilog), `cell.tcl` (its pins, Liberty functions, footprint, characterization settings, and for the checks: what the independent bench re-simulates, what the extracted simulation covers, which arcs the damaged views take), `<cell>__{maxcap,<corner>}.char.tcl` (its committed characterization results, see Characterization) |
| `tcl/magic/stdcell.tcl` | shared layout procedures: frame, rails, hd implant bands, diffusion strips, contacts, wires, ports |
| `tcl/signoff/` | extraction (lvs, c, rc), Magic and KLayout DRC on tap and abutment rows, netgen LVS, XOR against every kit cell |
| `tcl/char/`, `tcl/liberty/` | characterization, Liberty/LEF/Verilog writers; a Liberty reader used by the checks |
| `tcl/check/`, `bench/check/` | gate 3 (extracted simulation vs the Verilog model) and gate 4 (views vs regenerated views and an independent bench) |
| `tcl/report/` | the ripple-chain bench (and the Manchester section's chain of sections), the carry report, `UNMET.md` (`brief.tcl` evaluates the brief), the report's cross-check and the row-by-row check of `UNMET.md` |
| `blocks/rca4/`, `tcl/block/` | the routed 4-bit block: Verilog, OpenROAD-flow-scripts config, SDC; timing at both corners, merged-GDS DRC and LVS |
| `spec/` | the brief as data (`brief.tcl`: cells, blocks, proofs, damage kinds and the checks that prove each), corners and RC pairs, Liberty units and axes, report targets (`targets.tcl`) |
| `lib/` | committed generated views: `zocarry.lef`, `zocarry__tt_025C_1v80.lib`, `zocarry__ss_100C_1v60.lib`, `zocarry.v`, `zocarry__timing.v` |
| `tests/` | `run.tcl` (the runner), `registry.tcl` (every check, read by the runner and by `UNMET.md`), `suites/` (the checks in gate order), `cases/` (inputs the project writes), `fixtures/` (inputs taken from elsewhere) |
| `mk/` | the Makefile's parts, one per stage |

Nothing the build makes is committed except `lib/`, `reports/`, `UNMET.md` and the
characterization results (`cells/<cell>/*.char.tcl`); GDS, extraction, DEF, SPEF, logs
and waveforms stay in `build/`.

## Adding a cell

A cell is its folder `cells/<cell>/` (the files above) and one word in the one cell list,
`zc::cells` in `tcl/env.tcl`: the Makefile, the views, the benches and every gate that
holds for all cells read that list, and what they need of the cell they read from its
`cell.tcl` (the checks' entries `bench`, `sim` and `damage`, which the characterization's
hash leaves out). Its characterization runs once, by hand (`make char-refresh CELL=<cell>
CHAR_WORKERS=N`), and its results are committed beside it (Characterization below). A cell
whose layout is signed off before its views exist is a word of `zc::drawn` instead: the
layout gates (DRC, extraction, LVS, extracted simulation, XOR) run on `zc::layouts`, both
lists together. Damaged copies made for one cell only (a pin swap that changes its
function) name it; the brief (`spec/brief.tcl`) says which damage kinds each cell must be
shown to catch, and `UNMET.md` lists the ones it does not yet.

## Sign-off gates (`make test`, in this order)

1. DRC: Magic full style and the kit's KLayout deck (`sky130A_mr.drc`, feol, beol, offgrid)
   on each cell between `sky130_fd_sc_hd__tapvpwrvgnd_1` cells and on an abutment array
   (every pair of cells that fits between two of the flow's taps, both orientations,
   flipped rows, kit cells beside them, a tap at most 27.14 um after the last): zero errors.
   Pins (`pins.*`, the Manchester section so far): every signal pin's li1 holds a site
   for an mcon whose met1 keeps 0.14 um from the cell's met1 (`tcl/check/li1access.py`).
2. LVS: netgen (`sky130A_setup.tcl`) of the Magic extraction against the hand schematic:
   unique match, no property errors.
3. Simulation: ngspice on the R+C extraction at tt and ss, every input vector and every
   single-input transition, against the outputs of the Verilog model run in Icarus (input
   states the model leaves undefined, x, are never driven: the sequence runs through every
   transition between the states it defines).
4. Views: the committed characterization results are current (their sources hash, and
   an edit of a file they depend on is refused); the committed LEF equals the regenerated
   one and every signal pin's port has the li1 of its net; every Liberty figure within 1 %
   or 0.5 ps of the one regenerated from the results (timing groups matched by their
   conditions); the Verilog specify delays, conditional paths included, equal the Liberty
   values they name; arcs re-simulated by a separate bench (the mirror cells: A->SUM,
   each of its conditional groups in its own state, and the carry arc; the Manchester
   section: all 24 arcs), every edge from its DC state, within 5 % or 2 ps, pin
   capacitance and leakage within 5 %, internal energy within 5 % of the supply energy
   the edge draws; OpenSTA reads both Liberty files without a warning and no timing group
   is `non_unate`.
5. No cell equals a kit cell (KLayout XOR of diff, poly, li1, met1 against all of hd).
6. Block `rca4` routed by OpenROAD-flow-scripts (sky130hd, `OR_SEED` fixed): zero router
   DRC, setup and hold met at tt (RC nom) and ss (RC max); the merged GDS is clean in
   Magic and the KLayout deck and passes netgen LVS against the routed netlist.

Every gate also runs on damaged copies that it must catch, and every tolerance gate on
cases just past its limits; the test names say which.

## Corners

| corner | models | supply | temperature | RC rules |
|---|---|---|---|---|
| `tt_025C_1v80` | tt | 1.80 V | 25 C | `rules.openrcx.sky130A.nom.calibre` |
| `ss_100C_1v60` | ss | 1.60 V | 100 C | `rules.openrcx.sky130A.max.calibre` |

## Status: what the first pair reaches, and what it does not

The cells pass every gate above. Their figures are in [reports/carry.md](reports/carry.md)
(generated); every target they miss is a row of [UNMET.md](UNMET.md), with every part of
the brief not built yet. In short (settled stages, tt): 280.8 ps per bit against fa_1's
327.6 ps and the fahcon_1/fahcin_1 pair's 159.7 ps; carry rise/fall over a pair 1.06.

- **Carry rise/fall balance (not met).** The pull-up of the carry stage is two hvt pFETs
  in series, and hd's bands cap a pFET at 1.0 um in a 2.72 um row; with the nFETs at the
  0.42 um floor (narrower nFETs extract as `special_nfet_01v8`) the rising carry is still
  the slower edge. Standard-Vt pFETs were tried: they narrow the gap at tt but overshoot at
  ss (the tt-to-ss swing of the ratio is 17-25 %, the window 10 %), leak about 25 times more,
  and leave the neighbours' HVTP bands meeting only at corners across flipped rows
  (hvtp.1/hvtp.2 in KLayout's deck), so the cells keep hvt pFETs like hd. The flavour is one
  variable in `tcl/magic/stdcell.tcl` (`sc::pfet_flavour`).
- **Speed (not met).** The mirror carry stage drives the next cell's carry-stage and
  sum-stage gates plus its own sum stage (about 6.5 fF per carry input after extraction),
  so a bit costs well over half of fa_1's delay.
- **Area (met).** The even cell is fa_1's width (16 sites), the odd cell 18 sites
  (1.12 x fa_1, inside the 1.25 x target).

### The Manchester carry section (`zocarry__mcc4_1`, issue 7)

`cells/zocarry__mcc4_1/` holds its layout script, hand schematic, model, description and
committed characterization results. It is in the library's cell list: every gate above
runs on it, and its figures (a chain of sections, next to the kit's and the mirror pair's
four bits) are in the carry report.

| | |
|---|---|
| function | C1_N = !c1, C2_N = !c2, C3_N = !c3, CO = c4; c0 = !CI_N, c(i+1) = P(i) ? c(i) : G(i) |
| transistors | 66 (15 per bit, a buffer of three nFETs and three pFETs) |
| width | 55 sites (25.30 um): it fits between two of the flow's taps (27.6 um apart in a row) |

- **Polarity.** The chain holds the inverted carries, the polarity the circuit gives
  naturally: a bit that generates pulls its node low through nFETs on G, a bit that
  kills pulls it high through two pFETs in series on P and G, with no inverter on G. So
  the carry goes in inverted (`CI_N`), the taps for the sum XNORs come out inverted
  (`C1_N`, `C2_N`, `C3_N`), and the one-inverter buffer gives the block carry-out true
  (`CO`). A ripple of sections therefore alternates this cell with a twin of the other
  polarity (carry in true, `CO_N` out), as the mirror pair's bits alternate, and the
  16-bit adder must keep the bypass mux's two data inputs in one polarity (the block's
  carry-in and a carry-out of that same polarity): both come with the bypass mux and the
  adder (issues 9 and 10), so that no inverter stands on the carry path only to fix a
  polarity.
- **P = G = 1** in a bit is no half adder's output; the model leaves the carries from
  that bit on undefined (x), and gate 3 drives only the other 162 of the 512 vectors
  (`sim.zocarry__mcc4_1.exhaustive` fails unless it drove exactly those and all 1026
  single-input transitions between them). A copy of the extracted netlist with P1 and
  G1 swapped fails on C2_N (`sim.zocarry__mcc4_1.swap_pg`) and never on C1_N.
- **Sizing.** Per bit: a transmission gate of one 0.65 um nFET and three 1.0 um hvt
  pFETs, three kill stacks of 1.0 um pFETs, three 0.65 um generate nFETs and a P inverter
  (0.65 / 1.0 um); a 3-finger buffer (0.65 / 1.0 um). A pre-layout chain of sections (each
  driven by the one before, loaded by the one after, 2 fF per tap) gave carry-in to
  carry-out 401 / 420 ps (rise / fall, ratio 0.95) at tt and 668 / 710 ps (0.94) at ss with
  this gate; three nFETs in it were 11 % faster at tt but 1.06 and 1.18 (the hvt pFETs
  pass the rising node, the nFET the falling one, and the pFETs gain from tt to ss). The
  kill stacks set the slowest settling: a bit that kills charges every node of the
  propagating run after it, and gate 3 wants each within 10 % of VDD 2 ns after the
  change. With two stacks the extracted layout left C3_N at 1.37 V (ss, the band asks
  1.44 V) after P0 fell with P1-P3 high; three reach 1.50 V.
- **Floor plan.** A transmission gate's n and p gates are different nets, and poly
  contacts fit in one pad row only (0.19 um from the n diffusion, 0.11 um from the p
  implant), so no column holds both: the gate's pFETs are pFET-only columns, its nFET
  shares a column with a kill pFET (both on P), and one strip per bit runs
  p: n_i -TP- n_i+1 -TP- n_i -TP- n_i+1 -KQ- k -KP- VPWR -KP- k -KQ- n_i+1 -KQ- k -KP- VPWR -IP- PN
  over n: n_i -TN- n_i+1 -GN- VGND -GN- n_i+1 ... -GN- VGND -IN- PN, the last inverter being
  the next bit's; `cells/zocarry__mcc4_1/layout.tcl` draws it with the single-row columns,
  contact bands and lanes of `tcl/magic/stdcell.tcl`. The cell's own met1, per bit: P on
  track U from the inverter to its pads, G on the pad-row track between its pads, and the
  chain node on a jumper over the next inverter (track U3, 1.9 um).
- **Pins.** Every signal pin has li1 on which a router can land an mcon whose met1 stays
  0.14 um clear of all the cell's met1 (`pins.zocarry__mcc4_1.li1_access`,
  `tcl/check/li1access.py` on the GDS: CI_N, C1_N, C2_N, C3_N on their verticals above
  track U, CO on its vertical, P_i on the stub above its last pad, G_i on its first pad;
  a copy with met1 over CO's li1 fails on CO alone). P_i and G_i also carry the cell's met1 inside, so Magic's abstract would
  give them met1 ports: they become li1-only ports with the li1-port LEF work (the
  `li1_pins` row of UNMET.md, with the mirror pair's A, B and CI).
- **Placement.** The flow taps a row every 27.6 um (tapcell `-distance 14`, rows offset by
  half), so a section sits between two taps with at most 1.8 um of other cells beside
  it; the abutment array (`so::array_row`) therefore splits a pair that cannot share the
  space between two taps (a section beside a full adder) with a tap, as the flow would,
  and checks the section beside taps, `inv_1`, `nand2_1` and flipped rows of every cell.
- **Figures (issue 7; reports/carry.md).** Carry-in to carry-out of a settled section in
  a chain of sections, every P = 1: 782.3 / 705.2 ps (CO rise / fall, ratio 1.109, over
  the 1.10 bound) at tt, 1283.3 / 1173.1 ps (1.094, met) at ss; mean 743.8 ps at tt, not
  meeting 0.40 x four fa_1 stages (524.2 ps) nor 0.80 x four fahcon_1/fahcin_1 stages
  (511.0 ps), though ahead of four bits of the mirror pair (1123.2 ps), of fa_1 (1310.4 ps)
  and of maj3_1 (1156.0 ps) in the same run.
  CO drives the next section's whole propagating chain through its open transmission
  gates (62 fF at tt, taps included): in the 16-bit adder a bypass mux stands between
  sections. G0 to CO 589.7 / 719.8 ps at tt; 109.7 fJ per carry transition at tt (four
  mirror bits 109.2, four fa_1 bits 139.5); 68.8 um2, 66 transistors.
- **Liberty.** 24 unate arcs (CI_N, each P and each G to every carry output that depends
  on it; no arc's sense depends on the other inputs, so none is split by condition), each
  table the worst over the arc's side states (466 cases in all once the P = G = 1 states,
  which no half adder gives, are left out: `undefined` in `cell.tcl`). CI_N carries its own
  `max_transition` of 0.75 ns: it drives the propagating chain through the open
  transmission gates and its ramp passes on to the taps, so at ss a 1.5 ns CI_N ramp gives
  C3_N a 2.06 ns transition at 0.02 pF, while up to 0.75 ns it limits the taps no more than
  the other inputs do at 1.5 ns (`cell.tcl` has the measurements). In the 16-bit adder CI_N
  comes from the previous section's CO buffer or a bypass mux (0.17-0.47 ns at ss up to
  0.05 pF). max_capacitance (ss, worst input at its largest slew): C1_N 0.0875, C2_N 0.0353,
  C3_N 0.0197, CO 0.227 pF. Input capacitance at tt: CI_N 61.9 fF (the whole chain when
  every P = 1), P 8.5 fF, G 7.4 fF.

### Characterization (issue 7)

`tcl/char/characterize.tcl` simulates every arc at every table point on the extracted R+C
netlist. The Manchester section takes hours of one core per corner (13,422 transients at
tt), so no cell is characterized by `make` or CI: each cell's results are committed
(`cells/<cell>/<cell>__{maxcap,<corner>}.char.tcl`) with a `sources` entry, the sha1 of the
files they depend on (`zc::char::sources_files`: the cell's `layout.tcl` and description,
`tcl/magic/stdcell.tcl`, the extraction scripts, the characterizer, `spec/corners.tcl` and
`spec/liberty.tcl`; the description without comments and without the entries only the
checks read, `bench`, `sim` and `damage`; not the extracted netlist, whose order varies between
fresh builds). `mk/views.mk` copies them into `build/char/` while the hash is current
(`tcl/char/reuse.tcl`) and otherwise stops with one line naming `make char-refresh
CELL=<cell> CHAR_WORKERS=N`, which reruns the max_capacitance search and both corners and
rewrites the committed files (a batched cell's run reads a batch whose deck an earlier run
in the same folder already simulated instead of simulating it again: the section's results
were reassembled that way, identical but for their hash, by the code as merged). The
tests `char.*` show that the committed files are
current and that an edit of the layout or of the description is refused while an edit of
the bench settings is not. What the views tell is checked in CI against the independent
bench, which simulates anew every run.

What a cell's `cell.tcl` may add: `undefined` (input states no case, leakage state or
function check uses), an input's own `max_transition` (`pins`; its cases are probed at that
slew in the max_capacitance search, the ss fault check looks at table slews up to it, the
Liberty pin says it), and `char {...}`: settings over `zc::char::settings` for that cell
only, recorded in its results, and `reuse 1`. The section's: `batch_points 25` (fixed
batches of points, one ngspice process each in its own folder, `-workers N` of them at once;
the batches do not depend on N, so neither do the results), `preselect 1` (every case at
the table's two extreme points, smallest slew and load and largest slew and load; per arc
and table the states worst at either are kept and only those tabulated: 108 of 466 cases
at tt), `settle_per_arc 1` (each arc's windows allow the settling of its own cases),
`compact_states 1` (the tables' states as indices into one list) and `probe_settle_ns 6.0`
(at ss the supply current of CI_N's cases stays above 0.1 uA for up to 3.8 ns). The step
policy is the default: relaxed steps missed the settings' own standard against four times
the steps (`cell.tcl` has the figures).

The section's independent bench (`bench` in its `cell.tcl`, why in `bench/check/arcs.tcl`)
runs all 24 arcs at both points (every one of the 466 states at the first, the near-worst
ones at the second: checked against every state at both points, within 0.027 of a
tolerance of the true worst), all nine input capacitances (513 side-state pairs) and four
leakage states, at both corners, one cell instance per ngspice process (a many-copy deck
costs 45 MB and 0.25 s of set-up per copy). It costs 12-15 minutes of one core for both
corners.

### How the figures are defined (issue 5)

- **Settled stages.** Every chain, ours and the kit's, is 6 measured stages and a load
  stage; every figure is a mean over stages 3-6, which real cells drive (two of each cell
  of an alternating pair). Stages 1-2 only turn the ideal 50 ps ramp into a cell's
  waveform: the old 4-stage means included stage 1 and flattered our pair by 9 % (257.7 ps
  then, 280.8 ps settled) while fa_1 moved 1.6 %. Energy is the settled stages' own supply.
- **Targets (spec/targets.tcl, from the physics of the pre-layout sweep).** No single
  sizing holds one cell's rise/fall within +-5 % at both corners (it moves +-0.05-0.1 with
  which of A and B is 1 and drops 5-12 % from tt to ss), while a ripple sees the pair:
  carry rise / carry fall over an even+odd pair 0.97-1.03 at tt and ss; each cell's own
  carry output rise/fall 0.90-1.10 at tt and ss in every data state that propagates (the
  report's `cell_ratio` is now per data state, no longer the worst state's); settled mean
  per-bit carry delay at tt at most 0.40 x fa_1's and 0.85 x the fahcon_1/fahcin_1 pair's;
  each mirror cell's area at most 1.25 x fa_1's. Every target is judged on the figures as
  the report prints them, and a ratio is the printed rise over the printed fall.
- **The Manchester section (issue 7).** The same rules in the same run: a chain of 6
  measured sections and a load section, figures over sections 3-6, the same ramp. A
  section's CO drives the next one's CI_N (CO is the true carry, CI_N takes the inverted
  one), so the carry's polarity alternates from section to section; for timing that is a
  ripple of sections as the 16-bit adder builds it, every section driven by a section and
  loaded by one. Every P = 1, every G = 0; each sum tap (C1_N..C3_N) carries 3.4 fF, the
  project's side load (a kit xnor2_1 input is 4.5 fF). Rise and fall are CO's edges;
  energy is each settled section's own supply, by the edge of its CO (negative for a
  falling CO: its chain nodes, driven by the section before it, give back their n-well
  junction charge); G0 -> CO with P0 = 0, P1..P3 = 1 and CI_N held at 1 by a section.
  Beside it, four bits of every chain (`four_bit`: 4 x its printed settled per-bit figures).
  Targets: carry-in to carry-out mean at tt at most 0.40 x four fa_1 stages and 0.80 x four
  fahcon_1/fahcin_1 stages; its rise/fall 0.90-1.10 at tt and ss
  (`tests/cases/issue7_targets.tcl`, typed from the issue). The section's runs ground
  couplings under 0.001 fF as the extracted simulation does and take 20 ps steps.

## Notes for users

- Pins are not all on li1 yet (a row of UNMET.md): the even cell's A, B and CI and the odd
  cell's CIN run as met1 buses; their LEF ports hold their li1 too, but that li1 lies under
  the cells' own met1, so a router landing an mcon there meets it; the odd cell's A and B
  and every output are li1 only. (hd's `fa_1` has its CIN on li1.) Every pin of the
  Manchester section has li1 clear for an mcon (`pins.*`).
- The odd cell's SUM comes straight from the mirror sum stage (no inverter, by the
  inversion property): its `max_capacitance` is small; buffer a SUM that drives far.
- Cell extraction with Magic has one set of parasitics (nominal); both Liberty corners and
  the report's ss figures use it. The routed block's timing uses OpenRCX's nom and max
  rules per corner, as the corner table pairs them.
- How the Liberty splits arcs (issue 6): with the other inputs fixed every arc of a static
  cell is unate. An arc whose sense is the same in every side-input state that sensitises
  it (the carry arcs) is one `positive_unate` or `negative_unate` timing group whose tables
  hold the worst over those states, each quantity on its own (a transition is not taken
  from the state of the worst delay). An arc whose sense depends on the side inputs (every
  arc into SUM) is split into one unate group per sensitising state, with `when` and
  `sdf_cond` naming it (`when : "!B&CI"`, `sdf_cond : "B == 1'b0 && CI == 1'b1"`), so an
  STA pairs a carry-input rise only with the SUM edges a real state gives; no `non_unate`
  group is left (`views.sta` fails on one). hd's `fa_1` splits SUM into a positive and a
  negative group without conditions; ours go one step further, one group per state. The
  timing view (`lib/zocarry__timing.v`) carries the same conditions as state-dependent
  paths, `if (B == 1'b0 && CI == 1'b1) (A -=> SUM) = (...)`. Internal energy stays one
  group per related pin, as hd's.
- How states are prepared: every measured edge is its own transient that starts from the
  DC operating point of the state before it (input low for a rising edge, high for a
  falling one, side inputs at the state's levels), so no edge inherits charge that an
  earlier edge left on inner nodes (a falling CIN with A = B = 1 measured 2-3 % fast when
  it followed a rising edge held 2.5 ns). A delay counts only when the output crossed
  after its own input edge; the independent bench (`arcsim`) likewise writes nothing when
  an output crossed outside the window after the edge it is timed from.
- The output not being timed carries 3.4 fF.
- Internal energy follows hd's split (supply energy of the edge less 1/2 C V^2 of every
  load that switched), so on a falling output it is a small difference of two large
  numbers (about 0.3 fJ of 12 fJ drawn); the independent bench holds it to 5 % of the
  energy drawn, not of the difference.
