# Uxtri

Uxtri characterises the three-state cells of sky130_fd_sc_hd and sg13g2_stdcell with ngspice and writes a small Liberty file per kit and corner, for a foundation IP team that sizes its own pad-side buffers. Every number in the Liberty files comes from the project's own ngspice sessions, run on the kit's SPICE netlists with the same device models that signoff loads, and every input edge has the shape of the kit's smallest buffer's output, which each library writes as its driver waveform.

This release covers `sky130_fd_sc_hd__ebufn_1`, `__ebufn_8`, `__einvp_2` and `__einvn_4` at `tt_025C_1v80`, `ss_100C_1v60` and `ff_n40C_1v95`, and `sg13g2_ebufn_2` and `sg13g2_einvn_4` at `typ_1p20V_25C`, `slow_1p08V_125C` and `fast_1p32V_m40C`, each corner on a grid of its own inside that corner's kit tables. The same sessions simulate 20 drawn points per cell, arc and output edge off the grid, and sweep and ramp the devices of each cell's output stacks. `build/uxtri study` sets three hand-calculation methods against those direct runs (the closed form for rise and fall times, a delay-against-load line and the switching-charge model, each also back-fitted), plays every method back in ngspice, and holds the written tables to the direct runs (`doc/methods.rst`, `reports/`). Each written library also times whole paths of its kit's cells in OpenSTA against ngspice, with the wires written as SPEF and the delays as SDF, and maps a small three-state bus onto its cells with Yosys (`doc/paths.rst`). What is not built yet (the hdll twins, extracted netlists) stands in `signoff/pending`, one row each with its reason.

## Commands

On a fresh machine, each command installs what it needs (Debian packages, with `apt-get`) and builds first.

| what | command |
|---|---|
| the main job: characterise the default kit and corner | `make characterise` |
| the tests: unit tests, then the CI sample (the typical corner of every kit, characterised afresh with its between-points run and study), signoff and the recheck stand-in per kit, the provenance of every committed library and report, then the pending list | `make check` |
| one kit or corner alone: characterise it, study it, or run the whole check of a kit | `make characterise KIT=sg13g2 CORNER=slow_1p08V_125C`, `make study KIT=sg13g2`, `make check-kit KIT=sg13g2` |
| every kit and corner, with its between-points run, study and timed paths, into `build/`, from a clean tree | `make libraries` |
| copy those libraries and reports to where they are committed, and check their provenance | `make install-libraries` |
| the files that each corner's inputs digest covers | `build/uxtri provenance --list` |
| one corner's timed paths or mapping alone, outside signoff | `build/uxtri paths --kit sg13g2 --corner typ_1p20V_25C --kit-models`, `build/uxtri map --kit sg13g2 --corner typ_1p20V_25C` |

The kits are `sky130hd` (the default) and `sg13g2`, listed in the Makefile's `KITS`, with their corners in `CORNERS_sky130hd` and `CORNERS_sg13g2` and the typical one as the default `CORNER`. `make characterise` writes `build/liberty/KIT/KIT__CORNER.lib`. A session of `make check` or `make libraries` runs the characterisation, then the between-points run, then the study, which writes the between run's verdict into its report. `make check` runs only the typical sessions, as make jobs of one core each, and each kit's signoff and recheck as soon as that kit's session has ended. `make libraries` runs all six sessions, the slowest first, as many at once as the machine has cores (`JOBS`), each followed by the timed paths of its library. `build/uxtri characterise --help` lists the options (cells, arc sets, parallel sessions). Its `--progress` option, which `between` takes too, shows each session's step, elapsed time and time left as one updating line on a terminal (`auto`, the default), as one line at every tenth of the steps (`lines`, for logs and for several runs side by side on one terminal), or not at all (`none`). The time left and the tenths count each step at its weight, where an ordinary step weighs 1 and a pin charge run 5 and one more for every 200 time points at its largest step, as fitted to measured step times. `make check` and `make libraries` pass `lines`, and make prints each line as it comes.

### Libraries that CI does not rebuild

CI characterises the typical corner of each kit afresh, and signoff's `[[rebuilt]]` compares that library with the committed one. The other corners are rebuilt by `make libraries` whenever their inputs change, and committed with their reports. Every library, study report and path report names, in its first lines, the SHA-256 digest of the inputs that made it: the deck templates (`decks/`), the kit's cells file, its locked limits, the sources under `src/kit`, `src/deck`, `src/spice`, `src/characterise`, `src/liberty`, `src/methods`, `src/study` and `src/util` with `src/error.hpp`, the ngspice version, and the corner's kit Liberty, the kit netlist and the kit LEF. Sessions are deterministic, so equal inputs give an equal library. `build/uxtri provenance` (run by `make check`) recomputes each corner's digest and fails, naming each file, when a committed library, study report or path report names another digest, when a study report records a failed baseline or between-points gate, or when a configured corner lacks any of the three files without a `KIT:liberty:CORNER/present` row in `signoff/pending`. After a change to any of those inputs, commit it, run `make libraries` on the clean tree, then `make install-libraries`, and commit the libraries and reports. The device model files are not in the digest, because they include further files by section; a new PDK install calls for `make libraries` by hand.

Each cell has a grid per corner in `cells/KIT.toml`. `build/uxtri characterise` refuses a grid that reaches past the range of that corner's kit tables for either output edge, before any simulation, and a `drive_kohm` (the resistance that sizes the transient windows) more than 10% from the session's own figure, the slower data edge's delay against load over ln 2 at the top loads.

## Tools the project needs

ngspice, OpenSTA (`sta`), Yosys and the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT` come with the machine, and so does `signoff`, the project's sign-off. `make check` runs `signoff run signoff/sky130hd.toml` and `signoff run signoff/sg13g2.toml` whole. The last line of each run decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and while the list holds a row there is no release.

Rows whose reason starts with `tool:` record a fault of signoff itself. Its arcs check puts the whole load index on Z as an external capacitor, while our index is `total_output_net_capacitance` (OpenSTA adds Z's own capacitance before the lookup), so its items see a heavier net than the table means. `build/uxtri recheck` takes signoff's own ngspice figure of each of those items and holds it to the same 5% or 2 ps against the committed table, looked up at signoff's load plus the written Z capacitance as OpenSTA would (energy within a factor of 1.35). `build/uxtri pending signoff/pending` prints the list and fails when an accuracy gate stands on it.

One sg13g2 enable item stands under a row whose reason starts with `tool: signoff's enable stimulus`, because signoff starts that edge with an inner node of the cell left higher than a cell disabled for long has it (`doc/design_review.rst`, R26). For such a row `build/uxtri recheck` does not use signoff's figure. It runs a second simulation of the edge from a cell held disabled (`decks/held_start.sp`) at signoff's load, and holds it to the table at that load plus Z.

Every input edge of a session has the shape of a real driver's output, the kit's smallest buffer (`timing_buffer` in `cells/KIT.toml`), because no net in a timed path carries a straight ramp and a buffer's edge, slow in its last fifth, makes the stage it drives slower than a ramp of the same 20 to 80% time (einvp_2 at ss_100C_1v60: 144.9 ps behind `sky130_fd_sc_hd__buf_1`, where the straight-ramp table read 132.8 ps, `tests/test_stage.cpp`). Before each session `uxtri characterise` simulates the buffer, driven by a second one from a ramp, into the capacitor that gives its output each grid slew of the corner between the slew thresholds (times `slew_derate_from_library`), in three small ngspice runs under `build/runs/KIT/CORNER/waveform/`: a sweep of capacitors, the rows (the capacitor moved by secant until the buffer's slew lies within 0.2% of the row's, at most three passes) and a replay. Share 0 of an edge is its last exit from a band of 0.1% of the swing around its start rail and share 1 its first entry into that band around its end rail, because a buffer's edge first kicks the wrong way and only approaches its end rail. Between them each row keeps the first crossings of 1%, 5%, every 10% from 10% to 90%, 95% and 99%. A row where the buffer is slower than the slew even unloaded takes the unloaded edge. The library writes the rows as `normalized_driver_waveform` groups `KIT_buffer_rise` and `KIT_buffer_fall` on an `lu_table_template` named `driver_waveform_template`, and every input pin names them with `driver_waveform_rise` and `driver_waveform_fall`. An input edge at slew s takes the row nearest s, scaled so that its time between the slew thresholds is s times the derate, as signoff builds its own edges from the library. Characterisation, the between runs, the grid-cell sweep, the study's direct runs, the held-start check and the path bench's primary inputs all use it, and every transient window is sized from the edge's span (about 3.2 to 3.7 slews, against 1.67 for a ramp). The capacitance runs keep their slow ramps and the methods' playback keeps its steps, because those are part of their definitions. A second simulation holds each written row: the buffer at the same capacitor beside a source that replays the row must cross every stored share within 1% of the buffer's slew, or the corner is refused, and so is an edge that turns back by more than the band or a measurement that fails. The study report lists the rows with their capacitors, spans and replay gaps (`## Driver waveform`).

The `three_state_enable` tables start from a cell left disabled since the operating point, with its data pin already at its final level and Z held at the other rail until 20 ps before the enable edge begins. Other starts, such as a data change shortly before a slow enable edge, can move the delay past the 5% or 2 ps bound (`doc/design_review.rst`, R26), and the tables do not stand for them.

Every input pin carries three capacitances. `capacitance` is the charge over a slow rail-to-rail ramp divided by the swing, the larger edge in the side state that gives the larger value, which switching power counts. `rise_capacitance` and `fall_capacitance` are for timing: the charge that the kit's smallest buffer (`timing_buffer` in `cells/KIT.toml`) delivers into the pin from the start rail to the far slew threshold (80% of the swing rising, 20% falling), over that part of the swing, each edge in its larger side state, with the buffer driven by a ramp at the cell's first grid slew and Z driving the data pin of a second copy of the cell. That copy is enabled, and its own Z carries a linear capacitor of the data pin's `capacitance`. The same session reports the figure for ideal ramps at the buffer's slew and at the first and last grid slew. For every input pin and edge of every cell the buffer then drives the real pin, with Z loaded the same way, and a linear capacitor of the written value side by side, in one ngspice run a session, and the two must reach the far slew threshold within 5% or 2 ps of each other, or the cell is left out of the library. `checks.txt` of the run folder lists these figures, and `tools/pin_capacitance` prints the committed values beside the kit's own (`doc/kit_reference.rst`).

signoff also holds `rise_capacitance` and `fall_capacitance` to its own charge over the whole swing within a factor of 1.35, though they are the charge up to the far slew threshold by design. Where they fall outside (sg13g2_ebufn_2's A, whose inner inverter takes its Miller charge after the pin passes 80%), the item stands under a `tool:` row, and `build/uxtri recheck` runs the buffer check of that pin again with the committed values, both edges in both side states, and holds the side state whose pin is slower to 5% or 2 ps.

`build/uxtri study` reads `study.json`, which the characterise session leaves in its run folder, and the library it wrote. It fits the methods on grid points of the session, prints each method's error histogram and its slew answer, and writes `reports/study_KIT_CORNER.md` with one SVG histogram per method in `reports/plots/`, drawn by gnuplot (`build/reports/` in `make check`). It fails when a delay or slew of the written table misses a study point's direct run by more than 5% or 2 ps (the characterise session has then already left that cell out of the library), when a method cannot be fitted, when a method's playback in ngspice differs from its formula by more than 1%, when a device run misses its second simulation, when gnuplot cannot draw a plot, when the library names another inputs digest than today's, or when the between-points run's verdict is missing, belongs to another library or is a fail. A method's own error is the study's result and gates nothing. A miss of three checks may stand in `signoff/pending` instead of failing, under a row `uxtri:CHECK:KIT/CORNER/CELL/ITEM` with the measured figure: the level-1 device of a closed-form fit against its stack's own current (`level1-current`, 20%), the charge runs' Z-end charge against the Z capacitance (`charge-zcap`, 5%), and the switching charge of ramps twice as long (`charge-ramp`, 1%). A row of these kinds under which nothing fails makes the study fail.

Two more benches run in each signoff configuration, on the committed libraries. `build/uxtri paths` reads `paths/KIT.v` and `paths/KIT.toml`, writes the wire capacitors as SPEF, times every path and edge in OpenSTA (`sta/paths.tcl`), writes SDF and reads it back in a second OpenSTA run (`sta/sdf.tcl`), and simulates the same netlist and capacitors in ngspice with signoff's models and cell netlists, every input edge in the shape of the library's driver waveform (a library without one is refused). It prints `worst_error_pct`, the largest magnitude of the path errors, which a `[[spec]]` row holds to 10% at every corner. This is an accuracy gate and never stands on the pending list. Any error or warning from OpenSTA, a stage outside its table's range, an SDF whose delays differ from the first run, or an ngspice measurement that fails makes the bench fail. `build/uxtri map --every-corner` maps `synth/bus.v` onto the library of every corner with Yosys (`synth/map.ys`) and reads each result in OpenSTA, and its `foreign_cells` row must be 0. A planted fault, `tests/faults/paths_enable_level.patch`, swaps the enable levels of the path deck and must make the paths bench fail at the enable paths' start state.

`build/uxtri between` checks the tables between grid points, where signoff samples only one point per table. For every cell it simulates the three slowest slews and the midpoints of the three slowest slew intervals at the midpoints of the two lowest load intervals, where the inverting cells bend, and the fixed cases of `cells/KIT.toml` (`[[between_case]]`, points where a table once missed), each alone in a one-point session. It fails when a delay or slew of the written table misses the direct run by more than 5% or 2 ps, and leaves its verdict with the library's SHA-256 in `build/between/KIT/CORNER/verdict.txt`, which the study writes into its report.

Before a grid is committed, every grid cell is held at its centre, outside CI: `make centres KIT=sg13g2` (`build/uxtri between --every-cell`, `-j` corners at once) simulates the geometric mean of neighbouring slews and of neighbouring loads of every grid cell, cell, arc and edge, one session per corner. It prints each centre past 0.8 of the bound with the slew and the load that would split its grid cell, the axis whose curvature gives the larger part of the error first (estimated from second differences of the written table around that cell, since OpenSTA interpolates linearly in each index), writes every centre to `build/centres/KIT/CORNER/centres.txt`, and fails when a centre lies past the bound. A grid gains points where the sweep asks, and `doc/kit_reference.rst` names the sweep that holds each committed grid.

## Layout

| folder | contents |
|---|---|
| `src/` | C++ sources: `paths` (the timed paths, SPEF, SDF and the Yosys mapping), `kit` (Liberty header, netlist, output stacks, LEF, kit configuration), `deck` (session deck, a file per measurement kind), `spice` (ngspice run, results, waveforms, checks), `characterise` (the flow, the assembly of each kind's results, the pin charges and their check), `liberty` (tables, writer, reader and lookup), `methods` (square-law fit, closed form, load lines, switching charge), `study` (points, statistics, baseline, method fits, playback, report, plots), `recheck` (recheck, between-points run), `provenance` (committed files against today's inputs digest), `util` (text, SHA-256, the pending list) |
| `decks/` | SPICE templates of the kit buffer's waveform runs, the session, the per-cell fixture, the input pin charge runs and their check, the device sweeps and charge runs, the methods' playback and the held-start check |
| `reports/` | the study and path reports, one of each per kit and corner, and the study's histograms with the data and gnuplot script that drew them (`plots/`) |
| `cells/` | grids, seed and kit files of each kit |
| `liberty/` | committed Liberty files |
| `signoff/` | signoff configurations, locked limits, the pending list |
| `paths/` | the timed paths of each kit (structural Verilog) with their wire model and input slews |
| `sta/` | OpenSTA scripts of the paths bench and of the mapped netlist |
| `synth/` | the three-state bus, the Yosys script and each kit's techmap of `$_TBUF_` and `$_NOT_` |
| `tests/` | Catch2 tests, `cases/` (inputs written here), `fixtures/` (files taken from signoff's runs), `faults/` (planted faults) |
| `doc/` | the disable-arc definition, the study and its methods, our tables against the kits' own, the timed paths and mapping, and the design review table |
| `tools/` | the Debian packages of the build, and the table of input pin capacitances against the kit's |
