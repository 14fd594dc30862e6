Design review
=============

The FERN plan was reviewed before any code was written, against the
specification and the plan alone. Each finding is a concrete case worked
through the plan until it fails. DR1 to DR12 come from that round, DR13
and DR14 from probes run while the plan was written, and DR15 to DR19 from a
later review of the changed plan by one reviewer given the
specification and the whole plan. DR20 comes from a probe of the written
netlists at the review of the cell paths. Their figures are
estimates from small numpy, filament and ngspice models, not FERN output, and
the covering test or run must measure them again. R2-1 and R2-2 come from a
second reading of the plan in which nothing was simulated, so their figures
are counted from the plan. The FERN architecture carries every DR fix. The
R2 fixes concern its sections Cases and ports (m4_long had no AC check) and
Static timing (a path that missed was left out and listed), and they are
carried in the project's sign-off configuration and pending list. R3-1 to
R3-5 come from trying the command line at commit bdd0815 as a new user would,
and from twelve single-line mutants of fern/ run against pytest and signoff.
They change no part of the method. R4-1 to R4-5 come from a second such
trial at commit 8ecbd09 with fourteen mutants drawn with seed 71220, and they
bring the run's job control to what the architecture states (only the main
process holds a corner's lock, and a worker exits when its parent dies).
R5-1 comes from comparing FERN's image functions with the kernel part by part
at commit 8ecbd09 (the real and imaginary parts of L(h_eff) each against
itself), and it changes what the image check judges. R6-1 to R6-7 come from a
review of the plan as changed at commit 1f42b01 (B sources in the full model,
Gear integration, far-end resistors, the transient stop time and the SPEF) by
one reviewer given the specification, the plan and the changes, with figures
from its own ngspice decks, numpy ladders and Magic runs. R7-1 to R7-5 come
from building the cell paths (probe runs and unit tests of that code), and
they change the deck settings and checks of the paths, not the plan. R8-1 to
R8-6 come from a third trial as a new user at commit 28903a1, with fourteen
mutants drawn with seed 81220, and from runs of the cell paths at ss and ff
after DR20's pivot threshold. They split the run's job control from the
command line and change the path decks' timeline and solver settings, not
the method. R9-1 to R9-3 come from comparing the simulated kit cells with
the kit's Liberty and from extracting the cells from the kit's layout. They
change which netlists the cell paths simulate. R9-4 to R9-10 come from a
review of that change by one fresh reviewer given the specification, the
architecture and the changed sections Cells and Cell arcs of the method,
with figures from its own Magic, netgen, ngspice and OpenSTA probes. R10-1
to R10-6 come from a review of the timing comparison (doc/method.rst, Static
timing) by one fresh reviewer given the specification, the architecture and
that section, with figures from its own OpenSTA and ngspice probes.

A finding is serious when it lets a wrong model pass or stops a check from
running, and minor when it only blurs a figure. The last column names a test
or run only where it exists. Otherwise it names the row of the sign-off
pending list (key ``todo:``) that stands for the part until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The image term of Eq. 3 alone diverges like the integral of dk/k at k = 0, so any cut-off adds the same log to both sides and the relative error tends to zero. coth_depth survived at 1e4 S/m from 5 GHz, where coth and tanh of the depth argument differ by 0.3 %, and image_added never reached the compared term.
     - serious
     - FERN's per-unit-length L(h_eff) of long filaments is compared with the total kernel, integrated from sigma_si and h_si without the image module, on a locked grid where every point must hold 5 %. The range study is printed for information only.
     - spec row image_l (benches/image_l.py, fern/kernel.py with tests/test_kernel.py), faults image_added, coth_depth and sigma_1000, reports/image_range.md
   * - DR2
     - m4_sig3 and m4_sig8 had no return line and m5_bus_pair no signal line. On m5_pg_sig the 2 um loop to vss cancels the image (0.35 % with and without images at 20 GHz and 1e4 S/m), so images_dropped could not fail.
     - serious
     - Every line has a ground port returning through node 0, and a line beside a bus also has a loop port. images_dropped targets the m4_sig3 ground port at 1e4 S/m (about 23 % at 10 GHz) and vcvs_sign the m5_bus_pair vdd ground port (FERN architecture, Cases and ports).
     - Ports in tests/cases/cases.toml, terminations in fern/network.py (tests/test_network.py). Faults images_dropped (window_z_m4_sig3 28.1 % at 20 GHz) and vcvs_sign (window_z_m5_bus_pair 61.2 % at 20 GHz), from benches/window_z.py on patched copies
   * - DR3
     - On m5_bus_pair at 1e4 S/m, substrate loss couples collinear 50 um segments up to two apart (0.284, 0.172 and 0.051 ohm at 20 GHz), while the K window keeps one neighbour. The windowed R has a smallest eigenvalue of -0.015 ohm at 14 GHz (tt) and -0.048 ohm (ff), so no netlist is written.
     - serious
     - R is kept for every pair within Re(2 h_eff) plus one segment along the line, across all lines, as a stated departure from the paper (FERN architecture, Reluctance window).
     - fern/window.py; tests/test_window.py (m5_bus_pair at 1e4 S/m, ff, 10 GHz gives a positive definite R). The span is taken by the gap between segment ends: measured between centres it left R indefinite at 20 GHz (-0.010 ohm). Cut sideways at abs(2 h_eff) it stays positive definite on m5_bus_pair at ff and on m5_ring_bus, but raises window_z_m5_ring_bus from 1.49 % to 2.71 %, so it is not cut (reports/resistance_span.md)
   * - DR4
     - At 10 S/m the image lies about 610 um down, so reluctance is long-ranged along the line. With WEF = 0.5 and k = 2 the 20 GHz ground-port error was 9 % on m4_sig3, 21 % on m4_sig8 and 12 % on m5_pg_sig, and a far-end delay was 8.5 % short.
     - serious
     - The window reaches max(WEF times the segment length, abs(2 h_eff)) along the line. A k and WEF sweep on m4_sig8 reports error against element count.
     - Rows window_z_CASE (benches/window_z.py), with Magic's capacitance and the far-end resistors of DR18 at commit 3876cc8: 0.87 % on m4_sig3, 0.055 % on m5_pg_sig, 2.75 % on m5_bus_pair, 0.39 % on m4_long, 1.51 % on m5_ring_bus, and with the sideways reach of DR15 0.017 % on m4_sig8 (12.0 % before it, without C). reports/window_sweep.md gives the error against level, WEF and element count on m5_ring_bus, without C
   * - DR5
     - clkbuf_8 at tt with 122.5 ps input slew gives 131.6 ps in the kit's Liberty and 107.5 ps in ngspice on the kit's netlist (-18 %), so in_clk fails whatever FERN writes. Doubling the SPEF resistance moves that path by 0.4 %.
     - serious
     - Two figures are gated against the ngspice RC limit at 10 % each. The net figure isolates the wire, and the whole path is simulated on the kit's extracted cell netlists with each cell arc's error beside it. m4_long adds a net of tens of ps whose Elmore delay is compared once with a hand calculation.
     - Rows sta_nets and sta_paths at tt, ss and ff (benches/path_window.py, doc/method.rst, Static timing), each judging every net or span not on its exclusion list, with the cell-arc errors of reports/cell_arcs.md beside each listed one; row elmore_m4_long. The in_clk, in_inv and in_dff nets meet 10 % at every corner; the out_pad nets miss by 24 to 76 %, where OpenSTA drives them with buf_16's Liberty into the gpiov2 OUT pin's Liberty capacitance, and stand on the exclusion list; the whole paths are reported and not judged (pending rows miss:sta_paths_pad). In CI at commit 0b03b8a sta_nets read 8.40, 4.85 and 5.63 % and sta_paths 5.75, 4.85 and 3.20 % at tt, ss and ff, and the fault spef_double_res took sta_nets to 251.9, 140.6 and 139.1 %
   * - DR6
     - m4_sig3 as a ten-section ladder driven by a 20 ps ramp through 50 ohm moves its far-end delay by 1.66 ps and slew by 1.87 ps when L doubles, both under the 2 ps floor.
     - serious
     - A 50 ps ramp through 200 ohm into a 5 fF far end, and a factor-2 inductance patch must fail window_tran. Far-end delays from the source's 50 % point came out at 10.6 to 27.4 ps on the short lines and 44.8 ps on m4_long (DR17).
     - decks/tran_line.sp; rows window_tran_CASE (benches/window_tran.py); fault double_l on window_tran_m4_long
   * - DR7
     - 216 AC runs (9 points, 12 driven lines, 2 models) at up to 7.9 s each, 26 s transients (m4_sig8 at 1 ps) and the cell paths came to 63 to 90 min on one core and 32 to 45 min on two, against a plan of 25 min.
     - serious
     - Five AC frequencies, ports looped inside one run per netlist, a spec row per case so that a fault re-runs one case, a fixed corner sample, and a budget counted in runs (FERN architecture, Budgets).
     - CI wall time of each landing (pytest and writer_z so far), todo:ci_budget and the rows of the benches still to come
   * - DR8
     - The paper's 2,000 segments span metal 7 to 5, which sky130 cannot reproduce with one-layer bundles. A k = 2 group holds 15 segments, 2,000 groups take 41 to 354 s per frequency for about 58,000 elements, and a full reference would need 5 to 58 GB.
     - serious
     - The study uses one-layer bundles, reports group size, distinct groups, time per frequency and element count beside the paper's, and claims no accuracy without a full model of that size.
     - benches/scale.py, outside CI, and reports/scale.md: ten met5 lines of 100 to 2,000 segments at 1 and 20 GHz. 2,000 segments at 20 GHz took about 4 s and 0.23 GB with 198,800 elements (0.033 of the full count), and the full model ran for comparison up to 400 segments at 20 GHz and 2,000 at 1 GHz
   * - DR9
     - With DM = 001 and OE_N high the pad driver stays off, so PAD never crosses a threshold in out_pad. Without ENABLE_VDDIO high, IN is X in the input paths.
     - serious
     - A pin table per mode (out_pad: DM = 110, OE_N low, INP_DIS high) with ENABLE_VDDIO high in every mode (FERN architecture, Cell-level paths).
     - Row path_window (benches/path_window.py): out_pad runs through one line of each case with a signal line, and PAD follows buf_16 A in 2.94 to 3.09 ns into 5 pF (CI at commit 96836f6); tests/test_cellpath.py (the pin table of each mode in the deck)
   * - DR10
     - Edge filaments of delta_c/2 doubling to 5.3 um in a 20 um bus leave R 5.1 % high at 5 GHz and L 4.1 % high at 1 GHz in the m5_bus_pair odd mode. Both models share the mesh, so no gate sees it.
     - minor
     - No filament is wider than 2 delta_c, and a mesh-halving run on m5_bus_pair prints the change of R and L in the report.
     - Width cap: fern/mesh.py with tests/test_mesh.py. Halving run: reports/mesh_halving.md (``python -m fern.meshcheck``), largest change 0.44 %, so the rule stands
   * - DR11
     - A SPEF with vdd and vss nets makes OpenSTA print Warning 1650 (net vss not found).
     - minor
     - The SPEF holds signal nets only, coupling to a bus is written as ground capacitance, and the harness declares the supplies.
     - Row spef_read (benches/spef_read.py, OpenSTA 3.1.0 on 20 harnesses at each corner); tests/test_spef.py and tests/test_sta.py (a bus net in the SPEF gives Warning 1650 and fails the check)
   * - DR12
     - m4_sig3 has an Elmore delay of about 0.8 ps, so 10 % is 0.08 ps, below OpenSTA's default 0.01 ns reporting and ngspice's default step noise.
     - minor
     - The STA template prints six digits, transient decks use a 0.1 ps maximum step and reltol 1e-4, and m4_long gives a net whose delay is well resolved.
     - m4_long: written with the committed cases (tests/test_geometry.py). Template: sta/arrivals.tcl reports with six digits in ps, read by fern/timing/arrivals.py (tests/test_timing.py). Step and reltol: decks/tran_line.sp and decks/rc_step.sp (tests/test_decks.py); the RC step gives 0.693 RC and 2.197 RC within 1e-6 (tests/test_waveform.py), and the first moment of m4_long's RC limit meets its Elmore sum within 1e-4 % (row elmore_m4_long)
   * - DR13
     - From dI/dt = K V, branch i needs the gain -K_ij/K_ii on the whole inductive voltage of branch j. The caption of Fig. 3(b) in the paper prints K_ij/K_jj, which agrees only when K_ii = K_jj, and m5_pg_sig (2 um signal between 10 um buses) has very unequal self terms.
     - serious
     - The writer uses the derived gain, and the derivation is kept with the method description. A test on m5_pg_sig shows the windowed netlist matching the L-matrix netlist and the printed form missing.
     - fern/netlist.py write_windowed; tests/test_reluctance.py (derived gain within 1e-6 of the L-matrix netlist on m5_pg_sig at 5 GHz, printed gain 1.5 % off)
   * - DR14
     - ngspice on the whole gpiov2 stops with 'could not find a valid modelname' at the input path's esd_nfet_g5v0d10v5 (w = 5.4 um), below the model's smallest bin of 17.495 um.
     - serious
     - The bench substitutes a documented equivalent and the report states it. With a legal width the whole-cell input transient ran in about 20 s.
     - fern/paths/gpio.py (substitute_esd) with tests/test_gpio.py; reports/esd_substitute.md (the second substitute moves PAD to IN by under 0.1 ps); row path_window, whose RC-limit path runs with the whole gpiov2 took 14 to 40 s on one core
   * - DR15
     - The smallest abs(2 h_eff) from 1 to 20 GHz is 57 um (met4) and 59 um (met5) at 1e4 S/m, while the committed bundles were 0.3 to 42 um wide. Once every line within abs(2 h_eff) joins every group, the level changes no group on any of them, WEF matters only above 1.14 (1e4 S/m) or 12.2 (10 S/m), and an off-by-one in the shielding search passes every window row.
     - serious
     - Every segment of the window whose line lies within abs(2 h_eff) sideways joins the group, as a second stated departure from the paper. The case m5_ring_bus (four 25 um met5 buses at 5 um gaps around a 2 um signal line, 1e5 S/m) is wider than abs(2 h_eff) from 2 GHz up, so at level 2 the level changes 20 of its 50 groups at 2 GHz and 40 at 5, 10 and 20 GHz, and the level and WEF sweep runs on it. A patch that shifts the level by one must fail its window_z row, or stand in the pending list with its figures.
     - fern/window.py (tests/test_window.py, reach just inside and just past, level cuts); row window_z_m5_ring_bus; reports/window_sweep.md. The level_shift patch moves window_z_m5_ring_bus by less than 0.1 %, so it stands as miss:fault_level_shift
   * - DR16
     - A windowed m4_sig8 netlist of 31,744 E terms took 105 s per AC point and port with ngspice's default sparse solver, and a 150 ps transient at 0.1 ps would take about 50 minutes.
     - serious
     - Every deck template sets ``.options klu``, and the transient budget is counted in E terms with the windowed m4_sig8 runs timed first.
     - tests/test_decks.py (every template under decks/, and the reader of the option card), tests/test_network.py (every port circuit); todo:tran_deck and todo:ci_budget for the transient timing
   * - DR17
     - With a 200 ohm source, doubling L moves the far-end slew by 5.4 % on m4_sig3 sig0, 0.9 to 6.7 % on m4_sig8 and 2.9 % on m5_pg_sig, all under twice the bound; only m4_long moves past it (11.8 % in slew). Far-end delays from the source's 50 % point are 12 to 26 ps on the short lines and 44 ps on m4_long.
     - minor
     - The factor-2 patch targets window_tran_m4_long, the delay runs from the source ramp's 50 % point, and window_z still catches a factor 2 on every case. The unit test of the PEEC core's loop inductance of m4_long over a perfect plane against its hand calculation stays, because a factor 2 in the core moves both models together.
     - Fault double_l (tests/faults/double_l.patch): window_tran_m4_long goes from 1.6 % to 224 % of its bound, slew -11.2 % (-12.16 ps against a 5.42 ps bound) and delay +6.0 %, benches/window_tran.py on copies of the working tree with and without the patch; tests/test_peec.py (loop inductance of a line over a perfect plane) for the core
   * - DR18
     - Magic's capacitance returns at the silicon surface and the inductive current through the image, so the lines are slow-wave, and with the far end shorted m4_long resonates at 11.7 GHz, m4_sig8 inner lines at 22 GHz and m5_pg_sig (bus return) at 28 GHz. Near a resonance a small model difference becomes a large impedance difference.
     - minor
     - window_z is measured with C attached. A port whose full model with C has a maximum of abs(Z) inside 1 to 20 GHz (numpy sweep in 0.1 GHz steps, R, L and C held at each analysis frequency) gets the same far-end resistor in both models, given in the case table, and the bench fails when a port as compared still resonates there. The sweep finds no maximum for m4_long below 20 GHz, because its 330 ohm of line resistance damps the lossless 11.7 GHz quarter wave. It finds 14.2 GHz (inner) and 18.1 GHz (edge) on m4_sig8, 18.4 to 19.3 GHz on the loop ports of m5_pg_sig and 13.6 to 16.3 GHz on the loop ports of m5_bus_pair, which get 150, 130 and 75 ohm.
     - Rows window_z_CASE with the reason in each row (benches/window_z.py); tests/test_network.py (a one-segment tank found within one step, a far-end resistor that damps it, a ground and a loop port with a far-end resistor against a hand solve)
   * - DR19
     - For m4_long Magic writes ``C0 sig0 SUB 0.15179p **FLOATING``, which a reader that refuses unknown lines rejects, stopping the capacitance of m4_long and every check that needs it.
     - minor
     - The reader accepts a trailing ``**`` comment on a capacitor line and still refuses any line it does not know.
     - tests/test_capacitance.py (the FLOATING line, unknown lines, a missing net, a net of another case)
   * - DR20
     - The windowed m4_sig8 at 5 GHz holds 32,000 E terms in series chains, each with a node and a branch current of its own. A far-end transient of the chain form ran several times longer than the full model, and its far end drifted from the full model's by millivolts, while the same R and K in a K-element network stayed within 0.02 mV. This set the transient budget cuts on m4_sig8 and the disagreement of its mirror lines sig0 and sig7.
     - serious
     - The chain form stays the written reference and the form of the AC checks. Every transient simulates the K-element form of the same matrices (doc/method.rst, Windowed netlist), which is held equal to the chain form in AC. The AC port circuits and the transient decks set KLU's pivot threshold to 0.1. At the default of 1e-3 the chain form of m5_bus_pair carried 1.2e-6 of solver error in AC, the chain form of m4_sig8 drifted 5.8 mV from the full model in transient, and the K-element form of one out_pad path stopped on a time step too small; at 0.1 the chain form of m4_sig8 lay 0.020 mV from the full model and still took twice as long as the K-element form.
     - Rows k_element_ac_CASE (every port and frequency of window_z, 1 ppm), mirror_CASE (0.01 ps) and window_tran_CASE (m4_sig8 with sig0 and sig7 driven in CI, every line with ``--all``, pending row todo:window_tran_m4_sig8_lines); path_window (out_pad through m4_sig8 sig7 in CI, every kind with ``--all``, pending row todo:path_window_m4_sig8_kinds); tests/test_kelement.py (read-back of both forms, broken netlists, a one-segment RL step against R and L alone); reports/element_count.md (unknowns per form and one timed run of each form)
   * - R2-1
     - If a change doubled every \*RES value in the SPEF, each net and path that then missed 10 % would be left out and listed, and sta_nets and sta_paths would judge only the rest, so neither gate could fail.
     - serious
     - Exclusions are a fixed committed list with measured errors. Every other net and path is judged, and an unlisted miss or an empty judged set fails.
     - Rows sta_nets and sta_paths with the miss:sta_net and miss:sta_path rows of signoff/pending; fault spef_double_res (every \*RES doubled) fails sta_nets; tests/test_timing.py (a listed figure that meets the bound or moves from its measured error, a stale row and an empty judged set each fail)
   * - R2-2
     - m4_long has 40 segments and a reach of about 610 um at 10 S/m, so the window drops about 47 % of its axial pairs, more than on any checked case, and no row compares it windowed against full.
     - serious
     - window_z_m4_long and window_tran_m4_long are added. Its 2 mm passes a quarter wavelength at 20 GHz, so if the shorted port proves too sensitive near resonance, the far end is terminated by a resistor in both models.
     - Row window_z_m4_long (0.56 % at 20 GHz with the far end shorted, so no resistor was needed); todo:window_tran_m4_long
   * - R3-1
     - ``fern run m4_sig3 --level 0`` wrote a windowed model 4.2 % off at 1 GHz and 12.7 % at 20 GHz with exit 0, ``--h-si 300`` was taken as metres while the case table gives um, and ``--sigma-si -5`` ended in a traceback from the eigenvalue solver.
     - serious
     - Every option is checked before anything is written, with one line naming the option, the value and the allowed range, and exit 2. Lengths are in um or carry um or mm.
     - tests/test_cli.py (every limit and a value just past it, values just inside, h_si units, unknown cases, garbled table, unset kit, missing pending list)
   * - R3-2
     - ``fern run m4_sig3 nosuchcase --sigma-si 5`` rewrote ten m4_sig3 netlists at 5 S/m beside a report that still gave 1e4 S/m, and a run stopped by ^C after 20 s left twenty new netlists under the old report.
     - serious
     - A run writes into a folder of its own and moves the corner's link onto it only after every case is written. Cases not named are copied over, and each case folder has a report and a record of exactly its files.
     - tests/test_cli.py (a run failing on its second case with one and two workers, ^C in-process and as a signal to the process group, a run of some cases, a folder from the earlier layout, a second run of the same corner)
   * - R3-3
     - Two frequencies of m4_sig3 included in one deck gave ``redefinition of .subckt m4_sig3_full, ignored``, so the second instance silently used the first frequency's model.
     - serious
     - Each subcircuit is named by case, model, corner and frequency, as its file is, and each netlist's header gives case, model, corner, frequency, sigma_si, h_si, WEF, level and commit. A model without them is refused.
     - tests/test_cli.py (three netlists of two frequencies in one ngspice deck), tests/test_netlist.py (header fields, sixteen distinct names)
   * - R3-4
     - A width changed in the case table without ``fern cases`` was extracted from the stale GDS with no message.
     - serious
     - The GDS is compared with the table line by line (width and position within 0.5 nm), and a difference is an error that says to run ``fern cases``.
     - tests/test_geometry.py (1 nm and 0.2 um changes), tests/test_cli.py
   * - R3-5
     - Of twelve mutants one survived (the mesh study's time with ``+ started`` reported about 2,800 s for 4 s), one was killed by signoff only (``size * count`` in the partition, because no test had a size between delta/2 and delta) and one made the partition loop run forever.
     - minor
     - Tests of the mesh study's time and of sizes between delta/2 and delta, and the partition loop bounded by a count of 200 filaments across, with an error past it.
     - tests/test_mesh.py
   * - R4-1
     - ``kill -9`` of the main ``fern run`` process left eight workers running under pid 1, each holding the corner's lock through an inherited descriptor, so every later run of tt was refused with no hint of the holder. ``kill -TERM`` left five.
     - serious
     - The corner's lock is a POSIX record lock, which a forked worker does not inherit and which ends with the main process. Each worker asks the kernel for SIGKILL when its parent ends. SIGTERM is answered as ^C, with exit 143. A refused run names the process that holds the lock. The private process table of the executor is no longer read.
     - tests/test_cli.py (SIGKILL and SIGTERM to the main process of a two-worker run, then no process of its group left and the corner taken again within 20 tries; pool processes of a normal run exit with 0; refusal naming the holder's pid)
   * - R4-2
     - ``--sigma-si 1e7``, ``--sigma-si 1e-9``, ``--h-si 1e6`` and ``--h-si 0.0003`` wrote netlists with exit 0 and no word that the values lay outside the range that the image study had checked.
     - serious
     - Values that no die has (h_si under 1 um or over 2 mm, sigma_si of 1e7 S/m or more) are refused, on the command line and in the case table. Any value outside the range of the image and mesh halving studies gets a warning line, and the case's report.md and case.json say so with the value and the range. The image study now also covers pairs 50 and 150 um apart, and the mesh study the 25 um buses of m5_ring_bus.
     - tests/test_ranges.py (each bound just inside and just past), tests/test_cli.py (options and table at and past the limits, a run outside marked in both files)
   * - R4-3
     - case.json gave ``"h_si": 0.0003`` in metres, ``fern run`` from another folder failed to find the pending list, ``--out ''`` wrote into the working folder, a bad layer was reported as a missing GDS, the PDK_ROOT message named an option that does not exist, and the default worker count ignored the CPU affinity.
     - minor
     - Lengths in case.json are in um with the unit in the key (``h_si_um``). The case table and pending list are found in the checkout that holds the package, and ``--pending`` names another list. An empty ``--out`` is refused, the layer is checked before the GDS, the message names the environment variable, and the default follows the affinity.
     - tests/test_cli.py
   * - R4-4
     - ``bash scripts/main`` on a fresh clone printed nothing for its first 59 s of set-up, and a run then went 26 to 40 s between progress lines.
     - minor
     - The set-up prints a line per step, and a run prints a line after each stage of a job (mesh, free-space matrix, image matrix, full model, window groups, netlists written).
     - tests/test_cli.py (one line per stage, case and frequency)
   * - R4-5
     - A mutant that printed the width bias of the Stack table in the wrong unit survived, a mutant that swapped self and mutual blocks of a group was caught only by end-to-end tests, and no test reached the branch of the passivity check where ARPACK does not converge.
     - minor
     - Tests of the width bias against the resistor's own, of a group matrix built from blocks against the same rows of the whole-case matrix, and of the plain error text when ARPACK does not converge.
     - tests/test_report.py, tests/test_window.py
   * - R5-1
     - The image_l row and the range study took the error at a point as the larger of the real and imaginary differences of L(h_eff) over abs(L), so the substrate loss (R' = -omega Im L) was judged against the free-space inductance. FERN's substrate R' is 13 % below the kernel's at every 10 S/m point of the locked grid, where the row gave 0.00 to 0.10 %, and 1.3 to 3.3 % above it at 1e4 to 1e5 S/m. On a 10 um met5 bus at 10 S/m and 20 GHz the loss is a third of R(f).
     - serious
     - L(f) and R(f) are judged apart. R(f) of a self pair is judged against the kernel's substrate R' plus the line's R_DC per unit length at the corner, and a pair's mutual R' against sqrt(R_ii R_jj). The row's figure is the largest of the L(f) error, the R(f) error and the earlier figure, so it is never looser than before, and it runs at every corner. The range study gives the drop of L' and the substrate R' each against itself, and every case report gives the substrate R' of its line widths against the kernel with the loss's share of R.
     - Row image_l (benches/image_l.py); tests/test_imagecheck.py (a point just past 5 % in R only and in L only, the pair scale in both orders, the substrate R' at 10 S/m from the small-argument tanh by hand, a garbled kernel result, a pair without its self row); tests/test_cli.py (section Substrate loss and ``substrate_loss`` of case.json); reports/image_range.md
   * - R6-1
     - Gear integration at a 0.1 ps step damps a growing mode above about 0.5 THz that the trapezoidal rule shows (a weakly coupled tank of negative resistance gave a clean 1.8 V edge with Gear and 1e35 V with the trapezoidal rule), and the segment modes of m4_sig8 lie near 0.2 to 1 THz. AC analysis sees no instability, and the positive-definiteness check runs on the matrices before they are written, so a written windowed netlist that differed from them could pass both window rows.
     - serious
     - The written windowed netlist is read back before every transient and in every ``fern run``: R and K rebuilt from its self terms and gains must be symmetric to 1e-9 and positive definite. A branch network v = R i + L di/dt with R and L = K^-1 symmetric and positive definite and capacitance at the nodes is passive, so it has no growing mode. An eigenvalue check of the written network and a trapezoidal run of m4_sig8 at halved steps were not done.
     - fern/netlist.py check_written_windowed; tests/test_netlist.py (read back against the model, a gain of the wrong sign, an indefinite K, a garbled card, a wrong segment count)
   * - R6-2
     - At ff the kit gives m4_long 192 ohm, and a 40-section ladder of it (C 151.79 fF, L' 1.504 nH/mm) has a maximum of abs(Z) at 9.9 GHz with the far end shorted; at tt it has none, with 2.4 % of margin in R.
     - minor
     - None; the reviewer rated it serious, and it is minor here because no gate can pass or stop on it. The window_z rows run at tt, as the specification names no corner for them, and FERN's own full model at tt has no maximum below 34.75 GHz. At another corner the bench sweeps that corner's model and stops with the port and the resonance named, so it cannot pass with the far end on a peak.
     - Rows window_z_CASE (benches/window_z.py, ResonanceError)
   * - R6-3
     - A far-end resistor near sqrt(L/C) makes window_z less sensitive: on a line like those of m4_sig8, a +10 % error in L moves the port impedance by 3.7 % at 10 GHz and 6.9 % at 20 GHz through 150 ohm, against 10.6 % and 35 % shorted, so a window error of up to about 7 % in L could pass window_z_m4_sig8.
     - minor
     - A port with a far-end resistor is also compared with its far end shorted at every analysis frequency below half its lowest shorted resonance (1, 2 and 5 GHz on m4_sig8, m5_pg_sig and m5_bus_pair). At 10 and 20 GHz the terminated port alone is judged. A planted patch that drops the sideways reach and must fail window_z_m4_sig8 is not built.
     - Rows window_z_m4_sig8, window_z_m5_pg_sig, window_z_m5_bus_pair (ports PORT_shorted, at most 0.019 % in benches/window_z.py on the working tree of 51b5e18 with this change); tests/test_windowcheck.py (the shorted ports chosen just below and above half the resonance)
   * - R6-4
     - Element counts named the terms of E and H sources, and the full model now writes its mutual resistance as B sources; without their terms the full m4_sig8 count would fall from 24,640 to 8,384.
     - minor
     - The counts hold one term per product term of a B source.
     - fern/netlist.py element_count; tests/test_netlist.py (counts of the full form)
   * - R6-5
     - The kit has two resistor sections for each of high (hh, hl) and low (ll, lh), which give m4_long 574 and 659 ohm at 100 C and 192 and 169 ohm at -40 C, and the technology LEFs min, nom and max differ only in sheet resistance.
     - minor
     - FERN maps high to hh and low to ll, as the sign-off corners pair them with cap high and low, and every stack table names the section. The capacitance is the same at every corner, and each case report says so.
     - fern/tech.py; tests/test_tech.py; section Capacitance of the case report
   * - R6-6
     - Under the kit's start-up file Magic names the substrate VSUBS, and without one SUB, so a reader fixed on SUB refuses the first.
     - minor
     - The substrate name is read from the .ext file's substrate line, and a missing or doubled one is an error.
     - tests/test_capacitance.py (VSUBS and SUB, a missing substrate line, a missing .ext)
   * - R6-7
     - The architecture's budget gives about 100 s for a windowed m4_sig8 transient of 150 ps, and the windowed m4_sig8 sig0 run takes about 500 s; with all eight lines at three corners the window_tran bench of m4_sig8 alone would take about 90 core-minutes.
     - minor
     - The window_tran rows run at tt only. In CI the m4_sig8 bench drives the edge line sig7 alone, the line with the largest difference of the eight in ``fern run`` at commit 1f42b01, with the cut in the pending list and beside the row, while ``fern run`` drives every line.
     - Row window_tran_m4_sig8 and pending row todo:window_tran_m4_sig8_lines
   * - R7-1
     - With KLU the windowed m5_ring_bus model, its buses grounded at both ends, needed about 18 Newton iterations a time point after the input edge of a path (8,095 for 458 points up to 2.4 ns) against about 3 for its RC limit, and the path run did not finish in 20 minutes.
     - serious
     - The path deck's current tolerance ``abstol`` is 1 nA. The same run up to 2.4 ns then took 316 time points and 971 iterations, and on m4_sig3 sig1 in_clk every figure moved by at most 0.03 ps.
     - decks/cell_path.sp; row path_window (m5_ring_bus sig0, all four path kinds)
   * - R7-2
     - With ngspice's default operating-point settings, the gpiov2 in output mode with the full m4_sig3 model failed gmin and source stepping and fell back to a transient operating point that did not end. With 500 iterations and 100 stepping steps, the input mode with the windowed model of m4_sig3 sig0 still did.
     - serious
     - The path deck allows 500 operating-point iterations and 100 steps of gmin and source stepping, and the windowed and full models start Newton from the RC-limit run's operating point through ``.nodeset`` cards, because the line carries no DC current. A shunt of 1 Gohm on every node (commit bee190b) cured these two and failed the input mode with the full m4_sig3 model in CI; the start from the RC limit converged at once on all three and on out_pad with the windowed m4_sig3 model. The RC-limit run keeps its own gmin stepping, and no path has failed there.
     - decks/cell_path.sp; row path_window (m4_sig3 sig1 out_pad)
   * - R7-3
     - At a 50 ps maximum step the RC limit's load-pin slew on m4_sig3 sig1 in_clk read 81.10 ps against 78.76 ps at 5 ps, a 2.3 ps error of the step alone, larger than the RLC-versus-RC difference it is compared with.
     - minor
     - The path decks take a 10 ps maximum step, where the same slew reads 79.26 ps.
     - doc/method.rst (Cell paths) gives the study; decks/cell_path.sp
   * - R7-4
     - The kit's fd_io netlist holds a second esd_nfet_g5v0d10v5 below the bin, in an SIO cell, so a replacement over the whole file finds two cards.
     - minor
     - The substitute is placed within the gpiov2's own subcircuit tree, which the path decks include alone, and any other count than one is an error.
     - tests/test_gpio.py and tests/test_cells.py
   * - R7-5
     - A path deck took its supplies from one corner and its device models from the cells of another without notice.
     - minor
     - The cells carry their corner, and a deck with cells of another corner is refused.
     - tests/test_cellpath.py
   * - R8-1
     - A stopped run with two workers (SIGTERM or SIGINT while a path's ngspice ran in a worker) left that ngspice running under pid 1, because the worker's end signal did not reach the tools it had started.
     - minor
     - Every ngspice, Magic and OpenSTA process is started so that Linux sends it SIGKILL when the thread that started and waits for it ends.
     - tests/test_cli.py (SIGTERM, SIGINT and SIGKILL to a two-worker run and SIGTERM to a one-job run while a path's ngspice runs, then no process of the run remains and a new run succeeds)
   * - R8-2
     - At ss (100 C, 1.6 V and 3.0 V) the input path's node near of m4_long sig0 in_inv still lay 5.94 % of its swing from 0 V at 5.25 ns, so the hold check stopped the run.
     - serious
     - ss takes its own timeline (input paths fall at 3.5 ns and stop at 7.0 ns, output paths at 8 and 16 ns). The hold check is as strict as before, and tt and ff keep theirs.
     - tests/test_cellpath.py (a run of m4_long at ss with in_inv and out_pad)
   * - R8-3
     - With DR20's pivot threshold of 0.1, the operating point of the gpiov2 at ff (-40 C, 1.95 V and 5.5 V) failed gmin and source stepping and fell back to a transient operating point that had not ended after 25 minutes on m4_long sig0 in_inv, where the default threshold found it in 41 s.
     - serious
     - The operating point is found once per path in a run of its own at KLU's default threshold of 1e-3, and the transient of every model starts Newton there through ``.nodeset`` cards. At ff the transient also keeps 1e-3, because at 0.1 the path into dfxtp_1 found no operating point even from the nodeset. tt and ss keep 0.1.
     - tests/test_cellpath.py (the operating-point deck's threshold, the transient's per corner, the nodeset of every transient)
   * - R8-4
     - A run of other cases dropped paths.md and paths.png though a kept case's report still listed its paths, the kept report named raw files under a deleted run folder, and the run's kit-cell folder was read as a case.
     - minor
     - paths.md and paths.png are written from the path records of every case in the run folder, a kept report names the new run folder, and the cell folder is not carried as a case.
     - tests/test_results.py; tests/test_cli.py (a second run with ``--paths none``)
   * - R8-5
     - The command line module was imported by the image check and the gpiov2 deck code, so nine modules formed one import circle, and the run's job pool, workers, lock and records sat beside the argument parser.
     - minor
     - The run's orchestration is in fern/runner.py, the helpers that benches and lower modules share are in fern/common.py and fern/tech.py, and the command line imports them. The main job's case reports of m4_long and m4_sig3 were the same before and after apart from times, commit and folder names.
     - tests/test_layout.py (no import circle, no module but the command line's own imports it)
   * - R8-6
     - Four mutants lived too long: the ESD study's pad supply set to 3.0 V, the 300 um table of the image range taken from other thicknesses, the windowed and full path figures swapped, and the image bench's mode check inverted (12 min 43 s before failing).
     - minor
     - Tests read the ESD study's decks, give loss_lines rows of unequal thicknesses in both orders, check the labels and sign of each windowed-against-full difference, and the image bench refuses a wrong mode before it loads the image check.
     - tests/test_gpio.py; tests/test_imagecheck.py; tests/test_benches.py
   * - R9-1
     - The kit's plain gpiov2 netlist carries no AD, AS, PD or PS and no wiring capacitance, so its PAD-to-IN arc ran 26.5 % (rise) and 28.2 % (fall) faster than its own Liberty at tt, 600 ps and 5 fF, and the plain buf_16 drove m4_long 44 % faster than its table. The gpiov2 arc is most of every input path.
     - serious
     - Magic extracts the four hd cells and the gpiov2 from the kit's layout with areas, perimeters and every capacitance, netgen's LVS against the kit's netlist keeps each, and fern run simulates them by default. Each kit arc is simulated alone against its own table on both netlists, and an arc whose extraction still misses by more than 10 % stands in the pending list by name.
     - python -m fern.paths.arcs (reports/cell_arcs.md); tests/test_extraction.py; tests/test_cli.py (a run on the default cells)
   * - R9-2
     - Magic's reading of the fd_io GDS with the kit's technology lost devices of the gpiov2 (606 of 686 nfet_g5v0d10v5 and 583 of 686 pfet_g5v0d10v5, after 396 extraction errors), with no error that named a lost device.
     - serious
     - The gpiov2 is read from the kit's Magic views, and every extracted cell must match the kit's netlist in netgen's LVS, so a read that loses a device or net fails the extraction.
     - tests/test_extraction.py (a read error below a cell that fails LVS); reports/kit_cells.md
   * - R9-3
     - Magic writes the kit's metal shorts as res_generic_m devices of a few milliohms, and with them the extracted gpiov2's operating point failed gmin and source stepping, and a path's transient took 216 s instead of 69 s. Metal that only capacitors reach left the matrix singular.
     - minor
     - The metal shorts' nodes are joined, and each floating node gets 1e12 ohm to ground, before the netlist is simulated or given to signoff.
     - tests/test_extraction.py (the simulated netlist)
   * - R9-4
     - CI plays the paths back on the kit's plain gpiov2, which misses its own tables by 25 to 38 % (OUT to PAD at 100 ps and 6 pF: 2.841 against 4.001 ns rising), so a whole path through it cannot meet 10 % against OpenSTA and the kit's Liberty.
     - serious
     - None here. The playback bench judges windowed against full wire models between the same cells, which a cell's own error does not enter, and keeps the plain gpiov2 for the budget (pending list). The timing comparison judges whole paths through the gpiov2 only at corners where its arcs meet 10 % on the netlist that the paths simulate, and lists each gpiov2 arc that misses.
     - python -m fern.paths.arcs (reports/cell_arcs.md); pending row todo:path_bench_extracted_gpiov2
   * - R9-5
     - netgen prints a unique match and then "Property errors were found." for a device 20 % too wide, so reading the match alone keeps a wrong device. LVS sees no capacitor, so a parasitic capacitor that ext2spice drops is not caught.
     - serious
     - Property errors are no match. ext2spice's missing-node lines are counted per cell in the record and the extraction report; their values are not known from the log, so no bound is set, and no second extraction of the capacitance is compared.
     - tests/test_extraction.py (property errors are no match); reports/kit_cells.md
   * - R9-6
     - Merged fingers took the mean perimeter, but the kit's cards take each finger's sidewall as its perimeter less its width, never below zero, so a group whose shared diffusion Magic gave to one finger lost sidewall (110.0 to 89.0 um on one group, 1.9 % of the cell), and nothing compared the netlist after its preparation.
     - serious
     - The merged card keeps each finger's sidewall and the instance multiplier m, and the merge fails unless m w, the junction areas and the sidewall per model are what they were. The whole out_pad path of m4_long moved by 1.0 and 1.2 ps of 4.6 ns.
     - tests/test_extraction.py (the four-finger group; a merge that changes a total fails)
   * - R9-7
     - The arc study repeats what signoff's arcs and reference checks do, and a miss never fails anything.
     - serious
     - None. signoff's checks judge a Liberty that a project writes, every cell of its library, and FERN writes no Liberty; the kit's cells against the kit's tables is FERN's own study. A miss on the extracted netlists stands in the pending list by name with both errors, and the timing comparison prints the errors beside each path.
     - tests/test_arcs.py (the pending list holds exactly the study's misses and failed runs)
   * - R9-8
     - A kept extraction was reused when the preparation code or the Magic or netgen program changed.
     - minor
     - The inputs of a kept extraction include a digest of the preparation code and the stamps of both programs, beside the kit files and the Magic script.
     - tests/test_extraction.py (a changed script extracts again)
   * - R9-9
     - The path runs have fixed half-periods, so a slower line or corner would measure the second edge from a node that has not settled.
     - minor
     - None. Every measured node must hold within 2 % of its rail over the last tenth of each half, or the path run fails, and the extracted gpiov2's half-periods were set from its own settling times.
     - tests/test_cellpath.py (a node that does not hold fails the run)
   * - R9-10
     - The Liberty lookup that gives the study's Liberty column had no second calculation.
     - minor
     - The lookup is tested off the grid in both axes and in the last interval of a table whose corners all differ, and compared with OpenSTA's own table values (report_dcalc) between grid points for inv_4 and buf_16.
     - tests/test_liberty.py
   * - R10-1
     - The load-pin slew of sta_nets was taken from the pass with the driver pin's slew assigned, which OpenSTA carries to the load pin unchanged, so it compared ngspice's driver-pin slew with ngspice's load-pin slew and never saw the SPEF: on m4_long sig0 in_clk at ff it stayed 127.413 ps with the SPEF's resistance times 1, 2 or 5.
     - serious
     - The load-pin slew of OpenSTA is the ngspice run's driver-pin slew plus the degradation that OpenSTA gives the wire with its own slews (load-pin less driver-pin slew of the first pass). The second pass serves the spans of the input paths alone.
     - fern/timing/compare.py; tests/test_timing.py (the slew against a hand calculation from OpenSTA's printed slews)
   * - R10-2
     - A listed path was excused whatever its error and for both figures and edges, so a fault that touched only the out_pad nets, which stand on the list at every corner, passed: a listed error of +23.5 % moved to +900 % left sta_nets at 8.96 %.
     - serious
     - A row names one figure of one path and corner (miss:sta_net:CASE/LINE/KIND/CORNER/FIGURE) and gives its measured error. The path's other figure is judged, and a listed figure whose error has moved more than 2 percentage points from its row's is judged again, so the row fails.
     - fern/timing/compare.py, fern/pending.py; tests/test_timing.py (errors just inside and just past the margin, in both senses)
   * - R10-3
     - The ngspice memo hashed only the files a deck includes in quotes, not the kit's model files that signoff's header includes without quotes, so a changed nested file served the old run (0.5 V kept where 0.75 V was right).
     - serious
     - The digest follows every .include and .lib card at any depth, quoted or not, with each path replaced by the digest of its file, and leaves out comment cards, which carry the commit and the run folder. The memo lives in the clone's build folder, so each CI run starts it empty.
     - fern/ngspice.py; tests/test_ngspice.py (a file changed two levels down is a new run, comment cards and run folders give the same key)
   * - R10-4
     - Where the gpiov2 arcs met 10 % (the extracted gpiov2's OUT to PAD arc meets at ss), the bench printed sta_paths_pad_pct, which no row judged.
     - serious
     - The whole paths through a gpiov2 arc are judged where that arc meets, and the bench fails when it judges whole paths and signoff/fern.toml has no row sta_paths_pad. CI simulates the plain gpiov2, whose arcs miss at every corner, so the row is not written.
     - benches/path_window.py; pending rows miss:sta_paths_pad (tests/test_timing.py holds them to the study)
   * - R10-5
     - The 10 ps maximum step of the path runs blurs sub-picosecond net delays: m4_sig3 sig1 in_inv at ff gave 0.6226 ps at 10 ps and 0.6083 ps at 1 ps (2.3 %), moving its error against OpenSTA by up to 2.3 points of the 10 % bound.
     - minor
     - None. A 1 ps step costs about four times the run time, which CI's budget does not hold; the blur is stated in doc/method.rst, Static timing.
     - The reviewer's rerun of that deck at a 1 ps step
   * - R10-6
     - sta_paths mostly measures the hd cells' tables against their extracted netlists, not FERN's SPEF: on m4_long in_clk at ff the span misses by -11.8 %, of which clkbuf_8 A to X is -13.0 % and the wire 13.67 against 13.71 ps; on m4_sig3 the wire is 0.5 ps of an 81 ps span.
     - minor
     - The spans that miss stand on the exclusion list with their cell-arc errors, and the row's description and the README say that sta_nets alone judges the SPEF.
     - Pending rows miss:sta_path; README, Cell paths
   * - R11-1
     - m4_sig8 sig7 was timed at tt alone, so its ss and ff misses stood on no exclusion row and fern run shipped those harnesses and SPEFs.
     - serious
     - ``--all`` times it at ss and ff, and its misses are listed.
     - benches/path_window.py --all
