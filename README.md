# okelay

okelay is a Python library of IHP SG13G2 layout primitives placed on a laygo2 template-and-grid flow, and the receiver blocks built from them. Every layout and every netlist comes from the same Python parameter object, and every cell is judged against the locked specification in `signoff/`.

The first block is a double-balanced passive ring mixer with its LO limiter, for a 1 GHz LO and a 10 MHz IF. The ring mixer with its RC load, the LO limiter and every primitive at two sizes are drawn, DRC- and LVS-clean, and meet their own rows, except the row of a tail mirror at its lowest drain voltage. The block `rx_mixer` holds the second limiter, drawn for speed in one tap ring, and meets its duty, supply, LO-absent and area rows after extraction in the short form. Its conversion and isolation rows run only in the full form, because the extracted block does not fit them into CI's hour yet, so they stand in `signoff/pending`. Nothing is signed off yet, because every configuration still ends in SIGNOFF OPEN.

## Setting up

You need a machine with the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and `signoff` on the PATH. Then two commands set up everything else and run the tests and sign-off:

```
bash .ci/install
make check
```

`make check` takes about 10 minutes on two cores (560 s for the whole of `.ci/run` on a clean clone of bc464c4, installs included). `make signoff-full` runs the full form, whose conversion and isolation rows need far more: at the seconds per nanosecond of section CI, 14 conversion runs (seven corners, two levels) of about 22 minutes each at 2 ps steps and 40 isolation runs of about 4.5 minutes come to about 490 core-minutes.

`.ci/install` installs the Debian packages it needs and a Python 3.11 environment in `.venv` with klayout, laygo2 0.6.9, numpy and pytest from PyPI.

## Sign-off

`signoff` is a tool that this project needs and does not contain. It judges DRC with the kit's KLayout deck, LVS with Magic and Netgen, extraction, and the specification's rows on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`, each with its reason.

| Configuration | Judges | Limits |
| --- | --- | --- |
| `signoff/primitives.toml` | the primitive cells | `signoff/primitives.limits.toml` |
| `signoff/rx_mixer_ci.toml` | the block, short form (three corners, 10 samples) | `signoff/rx_mixer_ci.limits.toml` |
| `signoff/rx_mixer.toml` | the block, full form (seven corners, 40 samples) | `signoff/rx_mixer.limits.toml` |

The limits files are copies of the locked specification and are never edited here.

| Command | What it does |
| --- | --- |
| `make build` | writes every layout (`build/gds/`) and netlist (`build/spice/`), nothing else |
| `make` | builds, then runs the block's short-form sign-off |
| `make check` | builds, runs the unit tests and every short-form configuration, and fails if any of them fails |
| `make signoff-full` | builds and runs the full form |
| `make stage-mc` | runs the second limiter's sizing bench on the schematic in 40 samples at tt once for each group of stages, with mismatch in that group only |

## Cells

| Cell | Contents | Configuration |
| --- | --- | --- |
| `switch_quad_small` | four sg13_lv_nmos switches of 20 um by 0.13 um in 8 fingers, in a row that mirrors onto itself with IFP and IFN, RFP and RFN swapped, with dummies, inside a ptap ring | primitives |
| `switch_quad_large` | the same at 40 um in 8 fingers of 5 um | primitives |
| `rppd_array_small` | two rppd units of 1 um by 7.5 um (about 2 kohm) with a dummy at each end, in a ptap ring | primitives |
| `rppd_array_large` | the same with four units | primitives |
| `cmim_array_small` | a 2 by 2 group of 6.5 um cap_cmim units inside a ring of dummy units | primitives |
| `cmim_array_large` | two such groups | primitives |
| `guard_ring_small` | an NBL guard ring (a ptap ring of 0.78 um inside an ntap ring of 1.1 um in NWell, all over nBuLay) around a 10 by 6 um box that holds one probe sg13_lv_nmos of 2 um by 0.13 um | primitives |
| `guard_ring_large` | the same around a 60 by 20 um box | primitives |
| `ring_mixer` | `switch_quad_small` inside an NBL guard ring whose NWell is tied to `VDD`, with the IF load below it (one rppd unit and four 9.2 um cap_cmim units from each IF pin to VSS, the capacitors interleaved over the resistors) | rx_mixer, rx_mixer_ci |
| `ring_mixer_wide` | the ring mixer with `switch_quad_large`, also inside an NBL guard ring | primitives |
| `diff_pair_small` | an interdigitated sg13_lv_nmos pair of 8 um by 0.35 um per side with dummies, in a ptap ring | primitives |
| `diff_pair_large` | the same at 16 um per side | primitives |
| `cascode_mirror_small` | a self-biased low-voltage sg13_lv_nmos cascode sink, 50 uA in and 150 uA out | primitives |
| `cascode_mirror_large` | the same at twice the width and current | primitives |
| `lo_limiter` | the LO limiter: three resistively loaded 0.13 um pairs coupled through cap_cmim, a self-biased inverter, a decision, a pre-driver and a driver inverter in each phase, a latch between the decisions and a rest-state stack (70 MOS fingers), drawn as a gain section and a phases row inside one ptap ring (3,681 um2) | rx_mixer, rx_mixer_ci |
| `rx_mixer` | the block: `ring_mixer` mirrored onto `lo_limiter`, its LO trunks facing the limiter's drive risers, with `VDD` and `VSS` brought down the mixer's right side on Metal5 and 1.85 pF of cap_cmim decoupling on `VDD` | rx_mixer, rx_mixer_ci |
| `lo_limiter_tail` | a tail mirror of the first limiter, kept as the mirror primitive's case at a low output voltage: one sg13_lv_nmos of 10 um by 1 um per unit in one row with dummies, 68 uA in and 200 uA out | primitives |
| `lo_limiter_fast` | the limiter's netlist under its own name, on the schematic only, for the sizing benches | rx_mixer (sizing benches) |

Every cell with a layout is DRC-clean in the kit's deck, matches its schematic in LVS with sizes, and is extracted with resistance. `signoff run signoff/primitives.toml` ends in SIGNOFF OPEN, because the own row of the tail mirror at its lowest drain voltage is not met, as `signoff/pending` says. The guides in `doc/` describe the switch quad (Switch quad), the ring mixer and its measured figures (Ring mixer), the limiter's design, sizing runs, layout and figures after extraction, with the first limiter's history (LO limiter), the NBL guard ring and the layout rule check (Guard ring), the block's top cell (Receiver block), and the findings of the design review with the tests that cover them (Design review).

## Using the library from Python

Each primitive is a module in `okelay/primitives/` with a frozen parameter class, a `layout(name, params)` that returns an `okelay.layout.grid.Cell`, and a `netlist(name, params)` that returns the SPICE subcircuit of the same drawing. Every length is an integer in nm on the 5 nm grid, and every count an integer. A parameter set that the generator cannot draw, or that the kit's PCells would draw broken, is refused with a `LayoutError` (a `TypeError` for a wrong type) when the object is made, and the message names the parameter and the rule.

```
import os

from okelay.layout import gds
from okelay.primitives import diff_pair

params = diff_pair.DiffPairParams(width=16000, length=350, fingers=16, kind="pmos")
cell = diff_pair.layout("my_pair", params)
os.makedirs("build/gds", exist_ok=True)
os.makedirs("build/spice", exist_ok=True)
gds.write(cell, "build/gds/my_pair.gds")
with open("build/spice/my_pair.spice", "w") as handle:
    handle.write(diff_pair.netlist("my_pair", params))
print(params.required_dummies())
```

The example runs in any folder with the environment that `.ci/install` makes (`.venv/bin/python`), and prints the dummies that the pair requires.

| Module | Parameter class | Ports |
| --- | --- | --- |
| `switch_quad` | `SwitchQuadParams` (width, length, fingers, dummy columns) | RFP RFN IFP IFN LOP_D LON_D VSS |
| `diff_pair` | `DiffPairParams` (width, length, fingers per side, dummies, nmos or pmos, `ring`) | DA DB GA GB S and the body |
| `cascode_mirror` | `CascodeMirrorParams` (ratio, unit sizes, `cascode=False` for one device a unit) | IIN IOUT VSS |
| `rppd_array` | `ResistorArrayParams` (units, width, length, dummies, `ring`) | A1 B1 ... VSS |
| `cmim_array` | `CapArrayParams` (units, width, length, `interleaved`, `ring`) | T1 ... B |
| `guard_ring` | `GuardRingParams` (inner box width and height, ptap and ntap ring widths) | D G S of the probe device, VSS, VDD |

With `ring=False`, `diff_pair` and `rppd_array` are drawn without their tap ring, for a block that places several cells inside one shared ring. Every listed dummy is still drawn, tied to a closed Metal1 loop (0.29 um wide, one M1.b space outside the cell's Metal1) that carries the body pin on its lower side. The block draws the ring and straps it to the loop. The netlist keeps the body as a port, so a ring-less pair fails LVS and the deck's latch-up rules on its own and passes both inside the block.

| Cell with `ring=False` | The cell draws | The block supplies |
| --- | --- | --- |
| nmos `diff_pair` | units, dummies, loop with the VSS pin | a closed ptap ring, a Metal1 strap to the loop |
| pmos `diff_pair` | the same with the VDD pin, and one NWell over the units | a closed ntap ring, an NWell that joins the pair's NWell to the ring, a strap to the loop |
| `rppd_array` | units, dummies, loop with the VSS pin, leads 2 um past the loop | a closed ptap ring, a strap to the loop |
| `cmim_array` | the same array at either setting, because it never had a tap ring | nothing |

In an interleaved capacitor array of n units, T1 to Tn/2 run along the upper row from the left and the rest along the lower row. `cmim_array.interleave(params)` gives the side of each pin: side A holds the right half of the upper row and the left half of the lower row, side B the rest, so both sides share the array's centre. In `ring_mixer` side A is `IFP` and side B is `IFN`.

To check a cell of your own, write its GDS and SPICE (or add it to `CELLS` in `okelay/build.py` so that `make build` writes them), then list it in a configuration of your own that includes a limits file for its kind and kit, for example `signoff/my_cells.toml`:

```
include = "signoff/primitives.limits.toml"

[library]
cells = ["my_pair"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
```

`signoff run signoff/my_cells.toml --only drc,lvs` then runs the kit's DRC deck and LVS with sizes on it in a few seconds and ends in SIGNOFF PARTIAL. A whole `signoff run` also compares the project's copy of the specification with the locked one, so the locked specification must sit beside the checkout as `../shared`. `make check` exits 0 on a `SIGNOFF OPEN` result, whose failures all stand in `signoff/pending`, and only `SIGNOFF PASS` is signed off.

## Layout flow

Each kit device is an SG13_dev PCell. okelay loads the kit's PCell library into `klayout.db`, draws each parameter set once in a scratch layout, and wraps it as a laygo2 `ParameterizedInstanceTemplate` whose bounding box and pins come from that drawing. Instances are placed on a laygo2 `PlacementGrid` at the device pitch, on the 5 nm grid. Wires and vias are laygo2 rectangles in the same design. Their widths and spaces come from the kit's rules in `okelay/tech/rules.py`, and via arrays are sized to the enclosure and array-space rules. The generators place wires at coordinates computed from those rules and from the scratch drawings, not on laygo2 routing grids, because every primitive so far is routed by its own symmetric pattern. GDS is written by okelay through `klayout.db`, where each placed template becomes a PCell variant of SG13_dev. laygo2's own GDS writer needs gdspy and cannot place kit PCells, so it is not used.

laygo2 holds the kit PCells as templates, so the fallback of running the grid API on `klayout.db` alone was not needed. Note that a laygo2 instance of a `ParameterizedInstanceTemplate` keeps only the size of its bounding box, not its offset from the origin, so the generators take the geometry of a device from the scratch drawing (`okelay.tech.pcells.draw`), not from the instance.

The kit's PCells draw broken devices without complaint for some parameters, and some parameter sets could never be part of the block. The parameter classes refuse them when the object is made, before anything is drawn, with a `LayoutError` that names the parameter and the rule. A refusal of something that the PCell would draw broken is also an `okelay.tech.pcells.PCellError`.

| Parameter set | Why it is refused |
| --- | --- |
| gate length under 0.13 um or over 10 um | Gat.a1, and the kit's longest MOS (nmos_maxL) |
| MOS finger under 0.15 um, or under 0.3 um and no multiple of 10 nm | Act.a, and the PCell draws it without contacts |
| MOS finger over 10 um, or more than 100 fingers in one unit | the kit's largest MOS (nmos_maxW, nmos_maxNG) |
| rppd width or length under 0.5 um or over 1 mm | Rppd.a, and the kit's largest rppd (rppd_maxW, rppd_maxL) |
| rppd with an even `b` and `ps` of 0.4 um or more | the PCell draws the bends broken |
| rppd with two or more bends and 0.36 um < `ps` < 0.67 um | the PCell fails to fill the pSD notch and draws the resistor unfinished |
| rppd segments closer than the width of one segment | the segments overlap |
| cmim side over 1 mm | the kit's largest cmim (cmim_maxLW) |
| devices of one primitive (dummies included), or a guard ring's outer box, over 20,000 um2 | the specification's area row for the whole block |
| `cascode_mirror` ratio over 32 | every output unit takes a column of the row |
| `input_current` outside 1 uA to 3 mA (given in A), or ratio times `input_current` over 3 mA | leakage at 125 C, and the whole LO drive may draw at most 3 mA |
| `guard_ring` `ptap_width` under 0.34 um | the ring's Metal1 inside its 90 nm insets is under M1.a |
| `guard_ring` inner box under 1.23 um wide or 3.11 um tall | the probe nmos keeps Act.b, and its gate Gat.d, from the ptap ring |

A pmos `diff_pair` whose ntap ring would put the ntap1 PCell's centred contacts under Cnt.b at its corners (sides of 12 um, 19.88 um, 19.92 um and 20 um, for example) is drawn with that ring a few grid steps taller instead, and the kit's deck finds nothing on it.

## Benches

Benches are plain ngspice decks in `benches/`. `signoff` supplies the models, the corner and the extracted cells, and `benches/post.py` reduces what a deck wrote with a measurement from `okelay/measure/`.

| Bench | Cell | Figures | Measurement |
| --- | --- | --- | --- |
| `quad_small`, `quad_large` | switch quads | `ron_spread_pct` | `okelay.measure.ron` |
| `rppd_small`, `rppd_large` | rppd arrays | `ratio_error_pct` | `okelay.measure.ratio` |
| `cmim_small`, `cmim_large` | cmim arrays | `ratio_error_pct` | `okelay.measure.ratio` |
| `pair_small`, `pair_large` | differential pairs | `offset_mv` | printed by the deck |
| `mirror_small`, `mirror_large` | cascode mirrors | `ratio_error_pct` | printed by the deck |
| `mixer_core` | `ring_mixer` with an ideal LO | `gain_db`, `gain_emf_db`, `iip3_dbm` at two levels, `im3_slope`, `lo_if_gate_db` | `okelay.measure.mixer_core` on `okelay.measure.spectrum` |
| `limiter_core` | the extracted `lo_limiter` driving the gates of the extracted `ring_mixer` (full form, for probing) | `duty_pct` for each phase, `idd_ma` | `okelay.measure.duty` |
| `limiter` | `rx_mixer`, LO alone, RF pins through 20 pF to 50 ohm | `duty_pct` of `LOP_D` and `LON_D` at the top cell's labels, `idd_ma`, `switching_charge_fc` (charge drawn above the mean current in one LO period, which sizes the decoupling) | `okelay.measure.limiter` on `okelay.measure.duty` |
| `conversion` | `rx_mixer`, LO sine and two RF tones at two levels 10 dB apart (full form only) | `gain_db`, `gain_emf_db`, `input_dbm` and `iip3_dbm` for each level, `im3_slope` | `okelay.measure.conversion` |
| `isolation` | `rx_mixer`, LO alone, RF pins through 20 pF to 50 ohm (full form only) | `lo_if_db`, `lo_pin_mv`, `if_lo_uv`, `rf_drift_uv`; the run fails when the RF pins' differential DC moves by more than 7.9 uV over its window | `okelay.measure.isolation` |
| `conversion_cells` | the extracted `lo_limiter` and `ring_mixer` side by side, with the stimulus of `conversion` (full form, no row reads it) | as `conversion` | `okelay.measure.conversion` |
| `conversion_piece` | `conversion`'s lower level cut to 20 ns, for timing netlists side by side (full form, no row reads it) | `ifp_pp_v`, `ifn_pp_v` | printed by the deck |
| `node_budget` | the extracted netlist of `lo_limiter` | each inner net's wiring capacitance and `largest_excess_ff` over the budgets of `okelay.blocks.lo_limiter_fast_sizing` | `okelay.measure.node_budget` |
| `drive_load` | the extracted netlist of `lo_limiter` | wiring capacitance of `LOP_D` and `LON_D` and their difference, in fF | `okelay.measure.drive_load` |
| `lo_absent` | the same with the LO at 0 V | `rail_error_pct` (the drive nets' distance from opposite rails), `crossings` | `okelay.measure.lo_absent` |
| `tail_headroom` | `lo_limiter_tail` with its output at 0.2 V | `ratio_error_pct` | printed by the deck |
| `fast_sizing`, `fast_sizing_twice` | `lo_limiter_fast` (schematic) driving the gates of `ring_mixer`, every inner net loaded with its wiring budget or twice it | `duty_pct` for each phase, `idd_ma` | `okelay.measure.budget` on `okelay.measure.duty` |
| `fast_absent` | the same with the LO at 0 V | `rail_error_pct`, `crossings` | `okelay.measure.budget` on `okelay.measure.lo_absent` |
| `fast_tails` | the same at the operating point | `tail_margin_mv`, the least Vds - Vdsat of the nine tail devices | `okelay.measure.budget` |
| `layout_rules` | the GDS of every cell of the configuration, and the extracted netlist of one | `ring_faults` (rings that a cell's parameters ask for and that are missing, open or do not enclose every device), `missing_dummies`, `unmatched_devices` (gates, rppd bodies and MIM plates in the GDS against the kit devices of the extracted netlist) | `okelay.rules` |
| `balance`, `balance_wide` | the extracted netlist of `ring_mixer` or `ring_mixer_wide` | LO-to-IF coupling, differential and common, and the wiring capacitance imbalance of the IF, RF and LO pairs, in fF | `okelay.measure.balance` |

The balance and drive-load benches run as commands on the extracted netlist, once, because no corner changes it, and own rows hold each figure to 1 fF. The layout rule check runs once as a command on the GDS, because RC extraction and LVS cannot see an open guard ring or a missing dummy, and own rows hold its counts at 0. signoff takes a command's figures only when it reads the extracted netlist, so the check also compares the devices it found in the GDS of the bench's cell with those of that netlist. Each module's `needs(name, params)` gives, for every GDS cell it draws, the dummies that its parameter object lists and the kind of ring (ptap, ntap or NBL) that must enclose its devices. A cell drawn with `ring=False` names no ring of its own but the kind that must enclose it from above (`enclosed_by`), and the check looks for that ring in the flattened top cell around every placement of the cell, so a block whose shared ring is missing or open counts a ring fault for each cell inside it, and `okelay.layout.gds.write` stores each device's instance name as GDS property 126 so that the check can find the dummies by name. Own rows hold the `lo_absent` figures on the extracted limiter at every corner and in every sample. The node budget bench runs the same way on the extracted limiter, and its own row holds the largest excess of a net's wiring over its budget at or below 0 fF. The locked rows read `limiter` on the whole extracted block in both forms; `conversion` and `isolation` stand only in the full form, `signoff/rx_mixer.toml`, because on the extracted block they still need more than CI's hour on two cores (section CI). `mixer_core` is read by no row of the specification, so `signoff run` skips it. Run it with `signoff sim signoff/rx_mixer_ci.toml mixer_core`. The four `fast_` benches size the limiter on its schematic. Each is a command that copies the schematic netlist that signoff gives, adds a capacitor from every inner net to VSS at the net's wiring budget (`okelay.blocks.lo_limiter_fast_sizing.budgets`), and runs its deck in `benches/` on one thread. No row reads them, so run them with `signoff sim signoff/rx_mixer.toml fast_sizing --schematic`, adding `--corner` or `--samples 40` as needed (LO limiter guide, section Sizing runs).

## Tests

`make test` runs the unit tests. Tests that simulate use ngspice on one thread with the kit's models, and fail when ngspice or the kit is missing. Planted faults are patches in `tests/faults/`, each listed as a `[[fault]]` of the configuration whose check must catch it.

| Fault | Must fail |
| --- | --- |
| `quad_m1_single_via.patch`: one Via1 row on the source strips of switch M1 | `spec:quad_small_ron_spread` |
| `half_width_switch.patch`: switch M1 at half width in layout and netlist | `spec:lo_if_isolation`, once the block's isolation bench runs in CI |
| `output_pmos.patch`: the PMOS of the limiter's driver of `LOP_D` at a quarter of its width (one finger of four), in layout and netlist alike | `spec:lo_duty_cycle` |
| `if_riser_on_ifn.patch`: the Metal5 feed of the upper `IFP` bar of the IF load runs on over the `IFN` trunk | `spec:if_pair_balance` of the block's configurations, and is missed (listed in `signoff/pending`) |
| `if_short.patch`: a TopMetal1 strap joins the upper `IFN` and `IFP` bars of the IF load | `lvs:ring_mixer` |
| `contact_spacing.patch`: one Via4 cut of an IF feed moved 200 nm towards its neighbour | `drc:ring_mixer` |
| `guard_ring_removed.patch`: the switch quad of the ring mixer drawn without its NBL guard ring | `spec:layout_ring_faults` of the block's configurations |
| `dummy_row_removed.patch`: the left dummy column of the switch quad left out | `spec:layout_missing_dummies` of the primitives |
| `cap_dummy_removed.patch`: one corner dummy of the plain capacitor array left out | `spec:layout_missing_dummies` of the primitives |
| `gate_riser_moved.patch`: the Metal3 gate riser of every `diff_pair` unit drawn 200 nm higher, past its Metal4 trunk | the geometry views of `diff_pair_small` and `diff_pair_large` in `tests/test_views.py`; missed by every sign-off check |
| `driver_tracks_swapped.patch`: the `ip` and `ap` tracks of the limiter's phases row swapped | the geometry view of `lo_limiter` in `tests/test_views.py`; missed by every sign-off check |

`make build` also writes a geometry view of every cell with a layout into `views/geometry/`, one text file a cell, generated by `okelay.views.geometry`. Each line gives one GDS layer of the flattened cell, kit devices included, with its shape count, merged area, bounding box and a sha256 hash of its sorted shapes. The views are committed, so that a layout change shows in review even when no functional check sees it. `tests/test_views.py` rebuilds every view and names the cell, layer and fields that differ, and `make check` fails when the build has changed a committed view. When you change a layout on purpose, run `make build` and commit the views with the change. The view comparison fails on every geometry change, intended or not, so it is a regression guard and not a functional check. The last two faults above are the two survivors of the second review's random draw, which keep every connection and every measured figure, and only the views catch them (`tests/test_views.py` applies each to a copy).

The ring mixer's interleaved IF capacitor array lists no dummy (a 2 by 4 checkerboard gives `IFP` and `IFN` equal edges), so the fault that removes one of its listed dummies has nothing to remove there. The plain array `cmim_array_small`, which lists its ring of dummies, carries that fault instead.

The half-width patch was applied to a copy of the project for the figures in the Ring mixer guide. Its `[[fault]]` entry is not written yet, because it waits for the isolation bench to fit CI. `tests/test_faults.py` checks that every patch still applies to the sources.

## CI

`.ci/run` runs `.ci/install`, then `make check`, then prints `signoff/pending`. It fails when the tests or any sign-off run fail, and it works with an empty HOME.

Times measured on 2026-12-24 from `.ci/run` on a clean clone of commit bc464c4, pinned to two cores (`taskset -c 0,1`) with HOME empty and the locked specification beside it. The sign-off steps are the times that `signoff run` prints for each check of `signoff/primitives.toml` and then `signoff/rx_mixer_ci.toml`, which overlap within one run.

| Step | Time |
| --- | --- |
| Unit tests | 96 s |
| DRC, kit deck, fourteen primitive cells; `ring_mixer`, `lo_limiter` and `rx_mixer` | 12 s and 9 s |
| LVS | 9 s and 1 s |
| Extraction with resistance | 13 s and 4 s |
| Primitive benches at seven corners, the layout rule check; balance, drive load, node budget, layout rule check, the block's limiter bench and the LO-absent bench with their samples | 28 s and 289 s |
| Planted faults (Ron spread and two dummies; IF short, contact spacing, guard ring, moved IF feed, output PMOS) | 24 s and 96 s |
| `.ci/run` whole | 560 s (9.3 min) |

Each of the 13 runs of the block's limiter bench took 30 s to 35 s and each of the 13 LO-absent runs 9 s to 11 s, two at a time, as the run folders of that CI run give them. The first block took 95 s to 107 s and 49 s to 61 s for the same runs in the clean-clone run of a2ec1e7.

The short form's simulation, with every run that CI will hold once the first release is built, comes to the sum below at the seconds per nanosecond measured on the block of the second limiter with the default solver. KLU is not counted, because it is not adopted (Receiver block guide, section Simulation time).

| Runs | Count | Length | Seconds per ns | Core-minutes | Source of the rate |
| --- | --- | --- | --- | --- | --- |
| conversion, two levels at three corners | 6 | 340 ns | 3.9 | 133 | `conversion_piece` at tt, 78.0 s for 20 ns, commit 078add2 |
| isolation, three corners and 10 samples | 13 | 110 ns | 2.45 | 58 | `isolation` at tt, 270 s, commit 206e8f1 |
| limiter, three corners and 10 samples | 13 | 26 ns | 1.3 | 7 | the CI run of bc464c4 |
| LO absent, three corners and 10 samples | 13 | 40 ns | 0.25 | 2 | the CI run of bc464c4 |
| half-width switch fault (the isolation row alone) | up to 11 | 110 ns | 2.45 | 49 | as isolation |
| output PMOS fault (the duty row alone) | 3 | 26 ns | 1.3 | 2 | the CI run of bc464c4 |
| the project's netlist, coupling and balance only | 1 | no simulation | | | not built yet |
| primitives and unit tests | | | | 6 | the CI run of bc464c4 (about 3 minutes on two cores) |
| total | | | | about 257 | against 120 |

The conversion, isolation and half-width fault runs alone need about 240 core-minutes, so they stay in the full form and their rows in `signoff/pending`. The block is 5.1 times faster than the first one, short of the factor of 8 that the block's resistor and finger budgets aimed at (Receiver block guide, section Simulation time).
