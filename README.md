# FERN

FERN (frequency-dependent eddy-current reluctance netlister) builds reference RLC models of sky130
pad-ring wiring: parallel met4 and met5 signal lines and power buses over a lossy silicon substrate.
The inductive and resistive part is an extended PEEC model with complex images after "ESPRIT: A
Compact Reluctance Based Interconnect Model Considering Lossy Substrate Eddy Current". The
capacitance comes from Magic's extraction of each case with the kit's technology file. The models
are written as SPICE subcircuits (full, windowed and RC limit) and checked in ngspice, and the RC
part is also written as SPEF, which OpenSTA reads with the kit's Liberty. EDA developers use them to
test their own extractors and delay calculators. FERN writes no cell library, so Yosys has nothing
to map.

## Set-up and use

Two commands, each of which sets up a Python 3.11 virtual environment in `.venv` first:

| job | command |
|---|---|
| main job: extract every committed case at tt, ss and ff, each corner in a run of its own, and write the netlists and reports under `build/run/tt/`, `build/run/ss/` and `build/run/ff/` with the corner index `build/run/report.md` | `bash scripts/main` |
| tests: the kit cells extracted beside pytest, then `signoff run signoff/fern.toml` | `bash scripts/test` |

The machine must provide Python 3.11, ngspice, Magic (`magic`), netgen, OpenSTA (`sta`), `$PDK_ROOT` with
the sky130A kit, and `signoff`. `scripts/setup`, which both commands call, looks for each of them
before it builds the environment and stops with one line naming the first that is missing.
`signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off.
Every Python package FERN imports (numpy, scipy, spicelib, networkx, pytest, klayout) is served by
PyPI; `requirements.txt` pins the versions used.

`fern cases` writes the case GDS files in `tests/cases/` from `tests/cases/cases.toml`. `fern run`
extracts cases, and `fern run --help` lists its options. FERN finds the case table and the pending
list in the checkout that holds the running package (the source tree, or the checkout whose `.venv`
it is installed in), so `fern run` works from any folder. Results go to `build/run` under the
working folder unless `--out` names another.

| option | value | default |
|---|---|---|
| `CASE ...` | case names of the case table | every case |
| `--corner` | tt, ss or ff | tt |
| `--sigma-si` | substrate conductivity in S/m, finite, above 0 and below 1e7 | the case table's |
| `--h-si` | substrate thickness from 1 um to 2 mm, in um as in the case table (`300`, `300um`) or in mm (`0.3mm`) | the case table's |
| `--wef` | window extension factor, finite and above 0 | 0.5 |
| `--level` | conductor shielding level, a whole number of 1 or more | 2 |
| `--cases` | case table, with each case's GDS beside it | the project's `tests/cases/cases.toml` |
| `--pending` | pending list, whose `miss:window_z_CASE` rows withhold a windowed model, and whose `miss:sta_net` and `miss:sta_path` rows withhold the harness and SPEF of a case and path kind at their corner | the project's `signoff/pending` |
| `--out` | folder for the results of every corner, a non-empty path | `build/run` |
| `--jobs` | worker processes, each running one case at one frequency | one per core that the CPU affinity allows |
| `--paths` | cell path kinds run through every signal line, comma-separated from in_clk, in_inv, in_dff and out_pad, or `none` | every kind |
| `--cells` | netlists of the path cells: `extracted` from the kit's layout with Magic, once per kit into `build/kit_cells`, or the kit's `plain` SPICE netlists | `extracted` |
| `--debug` | print the traceback of an error | off |

Every value is checked before anything is written. The case table obeys the same substrate limits
as the options. A case whose GDS no longer matches the case table is refused until `fern cases` has
rewritten it. `fern --version` prints the version and commit.

A run prints a line at each stage of every job (mesh, free-space matrix, image matrix, full model,
window groups, netlists written, and each cell path's RC limit, windowed and full run), and closes with the total time and the files written. It writes
into a folder of its own, `build/run/tt.run-*`, and `build/run/tt` becomes a link to that folder
only after every case has been written, so a failed, interrupted or terminated run leaves the
earlier results as they were. Its own folder then stays, with its log, until the next run of that
corner. Only the main process holds the corner's lock, and the workers end with it however it
ends, so a killed run never locks its corner. Each ngspice, Magic and OpenSTA process ends with the
worker or main process that started it, so a stopped run leaves no tool running. A run refused
because another holds the lock names that run's process. Cases that a run does not name are
copied over from the earlier results with their raw files, and their reports are changed to name
the copies. Each
case folder holds the full and windowed netlists at 1, 2, 5, 10 and 20 GHz, the RC-limit netlist
(`m4_sig3_rc_tt.sp`, R_DC per segment at the corner and the capacitance, nothing inductive), for a
case with a signal line a Verilog harness and a SPEF for each path kind (in_clk, in_inv, in_dff,
out_pad), a `report.md` that describes exactly those files and a `case.json` record, whose lengths
are in um with the unit in the key (`h_si_um`). Magic runs in the case's folder `magic/` on a copy
of the GDS, and its substrate node is node 0, so the capacitance to the lossy substrate is taken to
ground with no substrate resistance under it. Each net's ground capacitance and each pair's
coupling capacitance are split over the segments by length as pi sections, in every netlist. The
run then has OpenSTA read the corner's Liberty, each harness and its SPEF (folder `sta/`), and
fails if OpenSTA prints a warning or error after the Liberty or leaves a line net not fully
annotated; the report lists the warnings OpenSTA printed while it read the kit's Liberty. Last,
every line with a ground port is driven in turn by a 50 ps ramp through 200 ohm into a 5 fF far
end (folder `tran/LINE/`), with the RC limit and with the full and windowed models extracted at
the line's f_sig = 0.35 / t_r, the windowed model in its K-element form (below), and the report
gives f_sig and the far-end delay and slew of each model with the method of each figure, which
names the netlist form that was simulated. Both give where the case lies against the checked range below, and the
substrate R' of each line width against the Eq. 3 kernel at the case's own sigma_si, h_si and
frequencies, with the share of the line's R that the loss makes. A case whose substrate R' misses
5 % is marked `outside the range where the substrate R' holds 5 %` (m5_pg_sig, m4_sig8 and m4_long
at 10 S/m, where FERN's is about 13 % low). `build/run/tt/report.md` lists the case folders and the run that made each,
and `fern.log` is the log of the latest run. Each netlist is one subcircuit named as its file
(`m4_sig3_window_tt_5ghz`), and its header gives the case, model, corner, frequency, sigma_si,
h_si, WEF, level and FERN's commit.

| exit status | meaning |
|---|---|
| 0 | every case written |
| 1 | a case table, GDS, kit, pending list or run failed, with one line naming the value |
| 2 | a wrong command line: an unknown case or option, or a value out of range |
| 130 | interrupted (SIGINT) |
| 143 | terminated (SIGTERM) |

The main job runs `fern run --corner C` at tt, ss and ff in turn, each corner in a process of its
own, and gives every corner the arguments it was called with
(`bash scripts/main m4_long --paths none`). The corners do not run at once, because the workers of
one run already take every core it may run on, and a `--jobs` given applies to each corner in turn. `--corner` is refused, and a wrong
argument is refused once, before any corner runs. Each corner's output goes to the terminal and to
`build/run/tt.log`, `ss.log` or `ff.log`. A corner that fails leaves its earlier results as they
were, and the corners after it still run. When the last has ended, `fern corners` writes the corner
index `build/run/report.md`, which gives each corner's `report.md`, the run folder its link points
at, and the commit and finish time of its latest run, and marks each corner that failed in that
call. The main job then ends with status 1 and one line per failed corner naming its log. An
interrupted or terminated corner stops the main job with status 130 or 143, and the corners after
it are not run.

## Checked range

The studies of the method checked FERN over the ranges below. A run outside them still writes its
models, but prints one warning line for each value outside, and the case's `report.md` (section
Checked range) and `case.json` (`outside_checked_range`) give the value and the range.

| quantity | checked | study |
|---|---|---|
| sigma_si | 1 to 1e5 S/m | Range of the complex image |
| h_si | 100 to 700 um | Range of the complex image |
| frequency | 0.1 to 50 GHz | Range of the complex image |
| bundle width, outer edge to outer edge | up to 150 um, the widest filament pair | Range of the complex image |
| line width | up to 25 um, the buses of m5_ring_bus | Mesh halving |

Both studies are in `reports/`. Values that no silicon die has are refused: h_si under 1 um or over
2 mm, and sigma_si of 1e7 S/m or more.

## Layout

| path | contents |
|---|---|
| `fern/` | stack reader, cases and GDS, mesh, inductance, image, full model, window, netlists, ngspice runner, command line and run folders |
| `fern/parasitics/` | capacitance from Magic and its split over segments, Verilog harness and SPEF |
| `fern/paths/` | far-end transient, cell paths between kit cells, the ESD substitute, delay and slew from raw files and their own checks, the RLC-versus-RC table and histogram |
| `fern/timing/` | Liberty reader, OpenSTA runner, its read check, arrivals and the comparison with ngspice |
| `sta/` | OpenSTA Tcl templates |
| `decks/` | ngspice deck templates |
| `benches/` | sign-off benches that rebuild their models from source and print figures, and the scale study `scale.py`, which CI does not run |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the cases FERN writes itself |
| `doc/` | method notes, the design review table and sample outputs (`doc/samples/`) |

## Sign-off rows

| row | figure | bound |
|---|---|---|
| writer_z | ngspice AC impedance of the full-model and RC-limit netlists with Magic's capacitance against a numpy solve of the same network, m4_sig3 and m5_pg_sig, every port, 1 to 20 GHz | 0.5 % |
| neumann | closed-form filament and bar partial inductance against quadrature of the Neumann integral | 1 % |
| image_l | L(f) and R(f) per unit length against the Eq. 3 kernel integrated from sigma_si and h_si, on the locked grid at every corner; R(f) of a self pair is judged against the kernel's substrate R' plus the line's R_DC, a pair's mutual R' against sqrt(R_ii R_jj); the figure is the largest of the L(f) error, the R(f) error and the larger part of L(h_eff) over abs(L) | 5 % at every point |
| table_offgrid | R and L per unit length interpolated off grid in frequency and height against direct extraction | 5 % |
| window_z_CASE | windowed against full port impedance in ngspice AC with Magic's capacitance, every port, 1 to 20 GHz, one row per case (m4_sig3, m5_pg_sig, m5_bus_pair, m4_sig8, m4_long, m5_ring_bus) | 5 % |
| window_tran_CASE | windowed against full far-end delay and slew in ngspice transient (0 to 1.8 V ramp of 50 ps through 200 ohm, 5 fF far-end load, models extracted at f_sig = 0.35 / t_r of the RC limit), every line with a ground port in turn, one row per case; the figure is the worst difference as a share of its bound | 100 % of the larger of 5 % and 2 ps |
| k_element_ac_CASE | the windowed model in the K-element form against the chain form in ngspice AC, every port and frequency of window_z_CASE, one row per case | 1 ppm |
| mirror_CASE | windowed far-end delay and slew of each driven line against its mirror image, on every case of more than one line (each is mirror-symmetric) | 0.01 ps |
| elmore_m4_long | first moment of the far-end step response of m4_long's RC limit in ngspice against the Elmore delay summed over the written ladder | 1 % |
| spef_read | warnings and errors that OpenSTA prints after the Liberty, line nets not fully annotated and lines whose wire capacitance differs from FERN's, over the harness and SPEF of every case with a signal line and every path kind, at every corner | 0 |

With C attached the lines are slow-wave. Where the full model with C, its far end shorted, has a
maximum of abs(Z) between 1 and 20 GHz, the port's far end goes to its return through the resistor
that the case table gives (`far_end_ohms`), the same in both models, and window_z fails when a port
as compared still resonates there. The window_z bench prints the shorted resonance beside each such
port: the m4_sig8 ports (150 ohm), the loop ports of m5_pg_sig (130 ohm) and of m5_bus_pair (75
ohm). A resistor makes a port less sensitive to the model, so such a port is also compared with
its far end shorted at every analysis frequency below half its shorted resonance (port name
`PORT_shorted`). m4_long keeps its far end shorted, because its line resistance damps the quarter
wave.

The faults image_added, coth_depth and sigma_1000 are patches under `tests/faults/` that must fail
image_l, images_dropped must fail window_z_m4_sig3, vcvs_sign (in the chain form, which window_z
simulates) window_z_m5_bus_pair, and double_l (the K-element writer's inductance doubled, the form
that the transient simulates) window_tran_m4_long. In CI the window_tran bench of m4_sig8 drives
the mirror pair of edge lines sig0 and sig7 alone, because with every line driven `.ci/run` took
53 minutes on two cores at commit c5c0c8e; `fern run` and `benches/window_tran.py m4_sig8 --all`
drive every line, and `signoff/pending` lists the cut with the figures of all eight. The patch
level_shift, which drops from each group the segments of level k beyond the sideways image reach,
moves window_z_m5_ring_bus by less than 0.1 %, so it is no fault entry and stands in
`signoff/pending` as a miss with its figures.

A case listed as `miss:window_z_CASE` in `signoff/pending` gets no windowed model from `fern run`.

## Window size

The windowed netlist in its chain form against the full one, in elements (one R, L or K line, or
one controlled term of an E source or of the full model's mutual-resistance source), at level 2
and WEF 0.5 from `python -m fern.windowcheck counts` at commit 660f9b9 (reports/element_count.md):

| case | ratio at 1 GHz | ratio at 20 GHz |
|---|---|---|
| m4_sig3 | 1.055 | 0.580 |
| m5_pg_sig | 1.207 | 1.207 |
| m5_bus_pair | 0.628 | 0.311 |
| m4_sig8 | 1.309 | 1.309 |
| m4_long | 0.764 | 0.764 |
| m5_ring_bus | 0.675 | 0.432 |

The windowed form spends four E terms on a coupled pair of branches (a resistance and a
reluctance term in each), the full form three (one K line and a mutual-resistance term in each
branch), so with nothing cut the ratio approaches 4/3. That is the case on m4_sig8 and m5_pg_sig
at 10 S/m and on m4_sig3 at 1 GHz, where every line lies within abs(2 h_eff) of every other and
the image reach spans the whole length.

The chain form gives every E term a node and a branch current of its own, so on m4_sig8 ngspice
solves 64,392 unknowns for it, against 904 for the full model. Transients therefore simulate the
same R and K in the K-element form (doc/method.rst, Windowed netlist), which has 648 unknowns
there. One far-end run of m4_sig8 with sig7 driven took 137 s in the chain form, 74 s in the full
model and 50 s in the K-element form, on one core in the same report.

The scale study `python benches/scale.py` (reports/scale.md, commit dc71355) models ten met5
lines of 2 um at 2 um gaps over 1e4 S/m from 100 to 2,000 segments. It is not part of CI.

| segments | GHz | filaments | window s | peak GB | windowed elements | full elements |
|---|---|---|---|---|---|---|
| 2,000 | 1 | 4,000 | 8.6 | 0.32 | 434,000 | 6,001,000 |
| 2,000 | 20 | 30,000 | 4.3 | 0.23 | 198,800 | 6,001,000 |

Time and memory are per frequency on one core. The paper's 2,000 segments, a power grid over
metal 7 to 5 that a one-layer bundle cannot repeat, took 5.4 s for 3,632 elements. Half of the
windowed elements here are mutual-resistance terms, because on this bundle the resistance span
of a segment holds the same segments as its reluctance group.

## Cell-level paths

Each signal line is also played back between the kit's cells at transistor level: the gpiov2
input path (PAD to IN) into clkbuf_8 A (in_clk), inv_4 A (in_inv) and the dfxtp_1 D pin (in_dff),
and buf_16 A to X into the gpiov2 OUT with the pad driver on (out_pad). The deck is
`decks/cell_path.sp`, filled by `fern/paths/cellpath.py`, and doc/method.rst (Cell paths) gives
the pin table, the stimulus, the loads and the figures. The RC limit runs first, its driver-pin
edge gives the path's own f_sig, and the windowed model is extracted there and simulated in its
K-element form. The input path's ESD
nfet lies below the combined library's bin, so every netlist of the gpiov2 carries a substitute:
`python -m fern.paths.gpio esd` runs the whole cell with each choice and writes
`reports/esd_substitute.md`.

Each cell arc on these paths is also simulated alone against its own table in the kit's Liberty:
gpiov2 PAD to IN and OUT to PAD, clkbuf_8 A to X, inv_4 A to Y and buf_16 A to X, at two grid
points and one point between grid points near where the paths operate, with the Liberty file's
thresholds and a straight input ramp. The same study measures the capacitance of every pin that
loads a line. `python -m fern.paths.arcs` runs it (deck `decks/cell_arc.sp`) and writes
`reports/cell_arcs.md` and `reports/cell_arcs.json`, and an arc whose extracted netlist misses a
figure by more than 10 % is given there as a `miss:arc:CELL/FROM_TO/CORNER` row, which
`signoff/pending` must hold, as it must a run that gave no figure. In that report (commit ce88090)
the plain gpiov2 runs 25 to 26 % faster than its tables from PAD to IN and 29 to 30 % from OUT to PAD
at the between points at tt, and the extracted one 9.8 to 13.4 % and 8.4 to 9.3 % slower; at ss the
extracted delays of both lie within 4.1 % of their tables at the between points.

| option | value | default |
|---|---|---|
| `--corners` | comma-separated from tt, ss and ff | all three |
| `--netlists` | comma-separated from plain and extracted | both |
| `--out` | the report, a `.md` file, with the `.json` beside it | `reports/cell_arcs.md` |
| `--runs` | folder of the run folders, one per ngspice run | `build/cell_arcs` |
| `--workers` | worker processes, one ngspice thread each | 4 |

`fern run` runs every path kind through every signal line with the RC limit and the windowed
model (folder `CASE/paths/LINE/KIND/`), one thread per ngspice run and `--jobs` workers. Its cells
are extracted from the kit's layout, because the kit's plain netlists carry no junction areas and
no wiring capacitance. `python -m fern.paths.extraction` runs Magic on the four hd cells and the
gpiov2 once per kit into `build/kit_cells/KIT` (about 4 minutes, most of it the gpiov2), keeps
each cell only when netgen's LVS matches it with the kit's netlist, and records the tool versions,
commands, times and every read or extraction error in `record.json` there; a later run reuses it
while the kit, the script and the tools stand. `--report reports/kit_cells.md` writes the summary.
`fern run --cells plain` takes the plain netlists instead. The extracted gpiov2 runs about twice as
long in ngspice and has its own, longer timeline (doc/method.rst, Cells). Each case's `report.md` gives the figures of every path and edge with their
methods and raw files, and `paths.md` beside the index gives the RLC-versus-RC table, the bin
counts and the histogram `paths.png`, rebuilt by every run from the path records of every case in
the folder, carried cases included. `paths_asked` in case.json lists the kinds that `--paths` asked
for, and is empty after `--paths none`. `reports/cell_paths.md` is the summary of such a run at
commit bee190b: the RLC model moves a net delay by at most 1.2 ps and a load-pin slew by at most
7.0 ps (m4_long driven by buf_16, 10 % of its RC-limit slew) from the RC limit.

| row | figure | bound |
|---|---|---|
| path_window | windowed against full load-pin delay and 20 to 80 % slew between the kit's cells, both edges, four path kinds through one named line of each case with a signal line at tt, and through m4_long sig0 at ss and ff; the figure is the worst difference as a share of its bound | 100 % of the larger of 5 % and 2 ps |
| path_window_total | the same sample, delay from the path's source to X, Y or PAD (the D pin for in_dff) | 10 % |
| sta_nets | OpenSTA reading the corner's Liberty, the harness and FERN's SPEF against the ngspice RC limit between the same cells, per net from driver pin to load pin: wire delay, and load-pin slew; four path kinds through one named line of each case at tt, and through m4_long sig0 at ss and ff (`--all` adds m4_sig3 sig1, m5_pg_sig sig0, m4_sig8 sig7 and m5_ring_bus sig0 there, `todo:sta_corner_sample`) | 10 % at every corner |
| sta_paths | the same paths over the span that the hd Liberty and the SPEF time (gpiov2 IN to X, Y or D, and buf_16 A to the gpiov2 OUT pin) | 10 % at every corner |

The bench takes its cells from signoff: the hd cells extracted with C from the kit's layout, as
the kit's tables were made, and the gpiov2 from its SPICE netlist. FERN's extracted gpiov2 can take
its place (`netlist = "build/kit_cells/sky130A/sky130_fd_io__top_gpiov2.spice"` in its `[[cell]]`
entry and `--gpio extracted` on the bench), but CI keeps the plain one for the budget
(`todo:path_bench_extracted_gpiov2`). In CI it plays back out_pad
alone through m4_sig8, the kind of the largest difference of the four there, for the same budget;
`signoff/pending` lists the cut with the figures of all four. A path listed as `miss:path:CASE/LINE/KIND` in `signoff/pending` gets no windowed model from
`fern run`.

The same bench times each of these paths in OpenSTA (template `sta/arrivals.tcl`) on the harness
and SPEF of the very RC limit that ngspice simulated, and compares it with that run
(doc/method.rst, Static timing). sta_nets judges FERN's wire. sta_paths mostly judges the hd cells'
tables against their extracted netlists, and its spans on short lines hold less than a picosecond of
wire. Each row judges every figure not on its exclusion list: `miss:sta_net:CASE/LINE/KIND/CORNER/FIGURE`
and `miss:sta_path:CASE/LINE/KIND/CORNER/span_delay` rows of `signoff/pending`, each with its
measured error and the errors of its cells in the kit-cell study. A listed figure whose error
moves more than 2 percentage points from its row's is judged again;
`fern run` writes no harness and SPEF of a case and path kind at a corner where one of its lines
stands on that list. The whole paths through the gpiov2 (PAD to X, Y or D, and A to PAD) are
reported and not judged, because the plain gpiov2 misses both of its arcs by more than 10 % at
every corner (`miss:sta_paths_pad:` rows). On the extracted gpiov2, `fern run m4_long --corner ss --pending EMPTY`
(an empty pending list, so that every SPEF was written) at commit e88516d, with local changes to the
report alone, gave whole paths within
+0.8 to +5.5 % of ngspice for the input kinds and +1.1 and +4.1 % for out_pad, whose OUT to PAD arc
meets 10 % at ss; the out_pad net missed by -13.3 % on its rising edge. The planted fault
spef_double_res, a SPEF writer that doubles every `*RES`, must fail sta_nets. The bench writes its worst-net report to `timing.md` in
its signoff folder, and `fern run` writes one for its own paths beside the corner's index. The
bench keeps each ngspice run under `build/memo/ngspice`, found again by a digest of its deck and
of every file the deck reads, so that a planted fault that changes no deck reruns OpenSTA alone.

With every bench in place, `.ci/run` on a clean clone took 2430 s on two cores at commit 0b03b8a
(pytest 429 s, spec rows 1770 s, faults 188 s), with SIGNOFF PASS. With the other lines of the
sample but m4_sig8 sig7 timed at ss and ff as well (`todo:sta_corner_sample`) it took 3255 s at
commit e88516d.

Everything else that the specification asks for stands in `signoff/pending` under `todo:` keys,
and unmet figures under `miss:` keys. CI prints that list and fails when it names an accuracy row.
