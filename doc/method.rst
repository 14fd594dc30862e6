Method
======

Stack
-----

Layer heights and thicknesses come from the ``height`` statements of the kit's Magic
technology file, with z = 0 at the silicon surface. Sheet resistance, width bias, tc1, tc2 and
the reference temperature of ``sky130_fd_pr__res_generic_m4`` and ``_m5`` come from the kit's
combined ngspice models at the corner's resistor setting (nominal, high or low). The width bias
is -2 dw of the model card. A segment's DC resistance is the sheet resistance times its length
over the drawn width plus the width bias, scaled by 1 + tc1 dT + tc2 dT^2 from the card's
reference temperature of 30 C.

Note that ngspice-45 ignores ``tref`` on these cards and uses its nominal 27 C, so the kit's
resistor as simulated lies about 1 % above FERN's value. FERN follows the model card. The
difference stands in the pending list as ``miss:r_dc_ngspice_tref``.

Mesh
----

Each line is cut into segments of at most 50 um, and at least five per line. The cross-section
is cut in width and thickness from the conductor skin depth at the highest frequency of the run,
delta_c = sqrt(rho / (pi f mu0)) with rho the sheet resistance times the Magic thickness. Edge
filaments are at most delta_c/2, each filament is at most twice its outer neighbour and at most
2 delta_c wide, and a sliver left in the middle is folded into its neighbours. The filaments of
a segment share its DC resistance in proportion to their area.

Free-space inductance
---------------------

The mutual partial inductance of two parallel filaments with any axial offset uses the
antiderivative F(u) = u asinh(u/rho) - sqrt(u^2 + rho^2) at the four end offsets, with the
collinear limit taken in closed form. The self term of a filament is the Hoer-Love closed form
for a rectangular bar. That sum loses about (l/w)^4 to cancellation, so above a length of 50
times the larger cross-section side the bar uses the long-bar series of the filament formula
averaged over the cross-section (geometric mean distance, mean distance and the second and
fourth moments of the rectangle). The two forms agree to 1e-8 at the switch.

Complex image
-------------

For frequency f the substrate skin depth is delta_si = 1/sqrt(pi f mu0 sigma_si) and the complex
image depth is d = (1 - j) delta_si tanh((1 + j) h_si / delta_si). The image of a filament at
height z lies at depth z + d below the surface, so the vertical distance between a filament at
z_a and the image of one at z_b is z_a + z_b + d, and the filament formula is evaluated with the
complex distance on principal branches. The complex partial inductance is L(h_eff) = L_fs -
L_image. The filament impedance is Z_f = R_DC + j 2 pi f L(h_eff), so R(f) = R_DC - 2 pi f Im
L(h_eff) and L(f) = Re L(h_eff) at filament level.

Full model
----------

The filaments of a segment are in parallel, so the segment impedance is Z_c = (A^T Z_f^-1 A)^-1
with A the incidence of filaments on segments. R(f) = Re Z_c and L(f) = Im Z_c / (2 pi f) are
symmetrised and must be positive definite; otherwise the case fails with its smallest
eigenvalue and no netlist is written. This dense model, with every image, is the reference for
the windowed model.

Full-model netlist
------------------

Each segment is one branch from node ``<net>_<k>`` to ``<net>_<k+1>``: its self resistance, its
chain of mutual resistance terms R_ij I_j (each controlled by the zero-volt sense source of branch
j), the sense source, and its self inductance. Mutual inductance is written as K coupling
coefficients. One netlist is written per frequency.

The chain of a branch is written as one behavioural source (B) whose voltage is the sum of
R_ij I_j over the sense sources, not as one H per pair. ngspice's set-up time grows with the
square of the number of H elements and nodes, so the m4_sig8 model (16,256 pair terms) took 6 s
as chains and 1 s as one source per branch for one port, with the same impedance to 1e-16. A
POLY CCVS per branch gives the same AC time but costs 1.7 s per ps of a 0.1 ps-step transient
of the m4_sig8 full model, against 0.31 s per ps as a B source (a 10 ps run of the sig0 deck at
f_sig, ngspice 45 with KLU), so the full model is written with B sources. Element counts
count the controlled terms of an E or B source, not its lines.

For the AC port check every port of a case is its own circuit file. One ngspice run loads them
in turn in a ``foreach`` loop, runs the AC point and appends it to one raw file. Each circuit
uses the KLU solver. The port
network follows the FERN architecture, Cases and ports: the driven line's far end is shorted to
its return, quiet signal lines have 50 ohm to ground at the near end and are open at the far
end, and quiet buses are grounded at both ends. The same termination table drives a numpy nodal
solve of the same network, which is the reference of the writer_z row.

Own checks
----------

The closed forms are compared with scipy quadrature of the Neumann integral for filament pairs
(aligned, offset, disjoint, collinear, from 0.3 to 600 um apart, 1 to 2000 um long) and with the
cross-section average of the filament formula for every bar shape of the committed meshes
(spec row neumann, 1 %).

The image is compared with the exact per-unit-length kernel of Eq. 3, integrated numerically in
``fern/kernel.py``, which does not import the image code. The kernel is split into the free-space
term minus a perfect mirror at the surface, whose integral is a closed form, and the rest,
2 exp(-k b) cos(k x) / (p + k), which decays without singularity. FERN's side is two parallel
filaments 10 m long, so that the end effect is below 0.1 %, combined by the same function as the
full model. A self pair uses the geometric mean distance of the conductor as its spacing.

L(f) and R(f) per unit length are judged apart, as the method defines them (L = Re, R = -omega Im
plus R_DC), because the substrate loss is a sliver of abs(L) and hides under the free-space
inductance. At each point of the locked grid three errors must hold 5 % (spec row image_l, whose
figure is the largest of them).

.. list-table::
   :header-rows: 1

   * - error
     - difference
     - judged against
   * - L(f)
     - Re L(h_eff) of FERN minus the kernel's
     - the kernel's Re L
   * - R(f), self pair
     - substrate R' of FERN minus the kernel's
     - the kernel's substrate R' plus the line's R_DC per unit length (kit width bias, corner
       temperature; 1 um on met4, 2 um on met5)
   * - R(f), pair
     - mutual substrate R' of FERN minus the kernel's
     - sqrt(R_ii R_jj) of the two lines, each its self R(f) as above
   * - larger part
     - the larger of the real and imaginary differences of L(h_eff)
     - abs(L) of the kernel

The row runs at every corner because R_DC follows the corner's temperature and resistor setting.
The wider study, Range of the complex image in ``reports/``, also gives the two substrate parts
each against itself: the drop of L' from its value over a substrate of no conductivity (a real
image at depth 2 h_si, closed form), and the substrate R'.

Note that the image approximation is much better for L than for the substrate loss at low
f sigma_si. FERN's substrate R' is about 13 % below the kernel's at 10 S/m from 1 to 20 GHz. On
the 1 and 2 um lines of the locked grid the loss is a small part of R(f) there, so the R(f) error
stays small, but on a wide bus it is not (10 um of met5 at 10 S/m and 20 GHz: a third of R).
Every case report therefore gives the substrate R' of each of its line widths against the kernel
at its own sigma_si, h_si and frequencies, the loss's share of R, and whether the case lies
outside the range where the substrate R' holds 5 %.

R(f) and L(f) per unit length are tabulated against frequency (nine points from 1 to 20 GHz,
log spaced) and the bottom heights of met1 to met5 for a line of fixed cross-section and length.
Interpolation is linear in log f and in height, and a query outside the grid is an error
(spec row table_offgrid, 5 %).

A mesh-halving run splits every filament in two across its width and thickness, on m5_bus_pair
(20 um buses) and on 250 um of the cross-section of m5_ring_bus (25 um buses), and prints the
change of the series R and L of every line and neighbouring loop (``python -m fern.meshcheck
--case m5_bus_pair --case m5_ring_bus:250``, study Mesh halving in ``reports/``; at most 0.44 %
at commit 0e46bfd). Lines wider than the widest of them lie outside the checked range.

Reluctance window
-----------------

For each aggressor segment the window runs along the line from the aggressor's ends by the
reach, max(WEF times the segment length, abs(2 h_eff)), and sideways without limit. At 10 S/m
abs(2 h_eff) is about 610 um, so the window covers the whole of every committed line. At 1e4
S/m it shrinks from about 240 um at 1 GHz to about 60 um at 20 GHz, and at 1e5 S/m (m5_ring_bus)
from 80 um to 26 um.

Inside the window the aggressor stands for its whole extended length. A segment is directly
shielded by another when a sideways line at some point of the window meets it first, and the
collinear segments of a line are reached along the length. The shielding level is the
breadth-first distance from the aggressor in this graph (networkx). The group of level k holds
the segments of level k or less and their images. Its filaments are solved with those images
only and reduced to its segments; the inverse of the group's L is K_g, and the aggressor's row
of K_g is kept. A group whose members have the same relative geometry as one already solved,
or the same members, is not solved again.

The window never forms a matrix over every filament or every segment of the case. A group's
matrix is built from blocks of segment pairs, each block holding the free-space and image
inductance between the filaments of two segments, and a block is computed once for each line
pair, axial offset and pair of segment lengths. The aggressor rows of K and R are assembled as
scipy sparse matrices. The searches read each line's segments in axial order, so a window costs
in proportion to the segments inside it. Ten met5 lines of 10 mm (2,000 segments, 30,000
filaments at 20 GHz) take about 4 s and 0.23 GB per frequency on one core (reports/scale.md).

Every segment of the window whose line lies within abs(2 h_eff) of the aggressor's line
sideways, closest edge to closest edge, also joins the group, whatever its shielding level. This
is the second departure from the paper. Lines within that distance share the aggressor's image
return, and cutting them out loses the common-mode part of the reluctance. At 10 S/m the eight
0.8 um lines of m4_sig8 couple almost as one conductor, and with the level alone the ground ports
at 20 GHz missed by 20.7 % at k = 1, 12.0 % at k = 2, 8.7 % at k = 3 and 6.0 % at k = 4, against
0.025 % with every line in every group (``python -m fern.windowcheck sweep`` on m4_sig8 at
commit ac3fefe, kept in the history of reports/window_sweep.md). With the
sideways reach, m4_sig8 gives 0.025 % at 20 GHz. A bundle narrower than its image depth gets no
sideways sparsity, and its element count says so. The level decides only where a line lies
beyond abs(2 h_eff), which among the committed cases happens on m5_ring_bus alone, at 2 GHz and
above.

Mutual resistance is not local like K, because substrate loss couples collinear segments over
about abs(2 h_eff). R is therefore kept for every pair whose axial gap is within Re(2 h_eff)
plus one segment, across all lines, from the filament solution of all segments in that span.
This departs from the paper, which takes R from the same groups as K. With the paper's rule the
windowed R of m5_bus_pair at 1e4 S/m is not positive definite from 10 GHz up, and so is a span
measured between segment centres (smallest eigenvalue -0.010 ohm at 20 GHz, tt); with the gap
measured between segment ends it is positive definite at every frequency and corner that was
run.

The span is not cut sideways. Cutting it at abs(2 h_eff), edge to edge, as the reluctance groups
are cut, leaves m5_bus_pair unchanged (both buses lie within that distance) and keeps the
windowed R of m5_ring_bus positive definite, but it drops up to 440 of its 1,050 mutual
resistance terms and raises its window_z error from 1.49 % to 2.71 % at 5 GHz
(reports/resistance_span.md). A bundle narrower than abs(2 h_eff), such as every bundle of the
scale study, loses nothing to the cut.

K and R are symmetrised as (M + M^T)/2 and must be positive definite; otherwise the case fails
with its frequency, level, WEF and smallest eigenvalue and no netlist is written. The check
factors the sparse matrix with SuperLU under one symmetric ordering and no row exchange, so the
factor is L D L^T and, by Sylvester's law of inertia, the matrix is positive definite when every
pivot of D is. Only when it is not is the smallest eigenvalue found, by Lanczos iteration from a
fixed start, for the error message.

Windowed netlist
----------------

Branch i is written as the paper's branch equations give it. Its voltage is
V_i = R_ii I_i + sum_j (R_ij / R_jj)(R_jj I_j) + V_Li, so the resistive part is R_ii in series
with one E per coupled branch j, of gain R_ij / R_jj, controlled by the voltage across R_jj.
For the inductive part the branch relation is dI/dt = K V with V the inductive voltages. Row i
reads dI_i/dt = K_ii V_i + sum_j K_ij V_j, so

    V_i = (1 / K_ii) dI_i/dt - sum_j (K_ij / K_ii) V_j.

The inductive part is therefore an inductor 1 / K_ii in series with one E per coupled branch j,
of gain -K_ij / K_ii, controlled by the whole inductive voltage of branch j (its inductor and
its E chain). The caption of Fig. 3(b) of the paper prints K_ij / K_jj with V_jj. The two agree
only when K_ii = K_jj. On m5_pg_sig at 5 GHz the self terms of the signal line and the buses
differ by 20 %, and with every K term kept the derived form matches the inductance-form netlist
to better than 1e-6 while the printed form misses by 1.5 % (tests/test_reluctance.py).

The E chains are written one E per term, and every port circuit uses ngspice's KLU solver: the
windowed m4_sig8 model took 16 s for one port with the default solver and 1 s with KLU, while
one POLY E per branch took 55 s with either.

The check window_z compares the windowed netlist with the full one in ngspice AC at 1, 2, 5, 10
and 20 GHz on every port of a case, both with the capacitance attached as ``fern run`` writes
them. A case whose windowed model misses 5 % fails its window_z row, stands in the pending list as
``miss:window_z_<case>`` with its error, and gets no windowed model from ``fern run``. No
committed case misses.

With C the lines are slow-wave, because the capacitance returns at the silicon surface and the
inductive current through the image, and near a resonance a small difference of the models
becomes a large difference of impedance. Before each comparison the full model with C is swept in
numpy from 1 to 20 GHz in 0.1 GHz steps, with R, L and C held at the analysis frequency, and a
local maximum of abs(Z) at a port counts as a resonance. A port that resonates with its far end
shorted gets a far-end resistor to its return, the same in both models, given in the case table
as ``far_end_ohms``. A value near the line's characteristic impedance sqrt(L/C) damps the peak,
and the value chosen is one that leaves no maximum with the models of 1 and 20 GHz. The bench
fails if a port as compared still resonates, and prints the shorted resonance as the reason
beside each resistor. A resistor near sqrt(L/C) lowers the port's sensitivity to the model, so
at every analysis frequency below half the lowest shorted resonance the port is compared with its
far end shorted as well.

K-element form
~~~~~~~~~~~~~~

Every transient (far end and cell paths) simulates the windowed model in a second form of the
same R and K. The chain form gives each E term a node and a branch current of its own, so on
m4_sig8 ngspice solves 64,392 unknowns for it against 904 for the full model and 648 for the
K-element form. One far-end transient of m4_sig8 (sig7 driven) took 137 s in the chain form,
74 s in the full model and 50 s in the K-element form, and the three far ends agreed to 0.003 ps
in delay and slew (reports/element_count.md, commit 660f9b9). The chain form stays the written
reference of the branch equations, and ``fern run`` writes it in every case folder.

=========================  ===============================================================
part of branch i           element
=========================  ===============================================================
self resistance            R_ii
mutual resistance          one B source, the sum over j of R_ij V(x_j) / s_x
branch current             a G from the integrator node, I_i = V(x_i) / s_x
integrator                 C_x and a leak resistor from x_i to ground
reluctance                 one G per nonzero K_ij into x_i, gain K_ij C_x s_x, controlled by
                           the inductive voltage of branch j (across its current G)
=========================  ===============================================================

Node x_i then obeys C_x dV(x_i)/dt = C_x s_x sum_j K_ij V_j - V(x_i) / R_leak, which is
dI/dt = K V with a leak of time constant R_leak C_x. The values are fixed in fern/netlist.py.

=========================  =======================  ================================================
quantity                   value                    reason
=========================  =======================  ================================================
s_x                        1e3 V per A              a coupling current of 1 uA gives 1 mV, a thousand
                                                    times ngspice's vntol
C_x                        1e-14 F                  C_x s_x = 10 pH lies near a segment's self
                                                    inductance, so the time-step control treats the
                                                    integrator's charge as it treats an inductor's flux
R_leak                     1e12 ohm                 time constant 10 ms
=========================  =======================  ================================================

With C_x = 1 pF the path deck of m5_ring_bus sig0 in_clk took 951 accepted and 235 rejected time
points against 625 and 64 for the full model, and with 1e-14 F it took 607 and 49 (``rusage`` of
one probe run each, the same netlist rescaled). On the committed cases at 1 and 20 GHz the gains
K_ij C_x s_x are at most 0.99 S (netlists of reports/element_count.md). The leak ties every
integrator node to ground, so the operating point is not singular, and it puts L/tau in series
with each branch, there at most 2.7e-8 of R_ii, and 1/(2 pi f tau) = 1.6e-8 of the inductive
impedance at 1 GHz. Each netlist header states the integrator values, the largest leak share and
the range of gains.

The netlist reader reads both forms back (K_ij = g_ij / (C_x s_x), R_ij from the B terms times
s_x), and the symmetry and positive-definite check of every written windowed netlist applies to
both. Row k_element_ac_CASE holds the K-element form equal to the chain form in ngspice AC on
every port and frequency of window_z, to 1 ppm, and a unit test drives one segment of the
K-element form with a 1 V ramp and compares its current with R and L alone (tests/test_kelement.py).
Every committed case of more than one line is mirror-symmetric about the middle of its bundle, so
the rows mirror_CASE hold each driven line's windowed far-end delay and slew to its mirror
image's within 0.01 ps.

The AC port circuits and the transient decks set KLU's pivot threshold (``pivrel``) to 0.1, except
for the cell paths at ff (Cell paths). At its default of 1e-3 the chain form of m5_bus_pair at
1 GHz (port vdd_vss) lay 1.2e-6 from a dense numpy solve of its own read-back matrices, and
with 0.1 within 1e-11, while the K-element form lay within 7e-9 at either threshold. In
transient the K-element form of m4_sig3 sig1 out_pad stopped on a time step too small at 4.5 ns
with the default and ran through with 0.1, and the RC-limit run of that path moved by at most
0.2 ps. These are probe runs before the form was committed. The threshold also cures the chain form's own transient error. In probe runs of the
far-end deck at commit 660f9b9 (m4_sig8 at 5 GHz, sig7 driven, 100 ps) the chain form's far end
lay 5.8 mV from the full model's at 1e-3 and 0.020 mV at 0.1, and its run took 230 s and 92 s,
while the K-element form lay 0.021 mV from the full model at either threshold.

Capacitance
-----------

Magic extracts each case GDS with the kit's technology file (``extract all``,
``ext2spice cthresh 0``) in a folder of its own, because it writes its .ext files beside the
layout it reads. The reader takes a capacitor to SUB as ground capacitance, with SUB as node 0,
and one between two nets as coupling, and refuses any other line, a net missing from the output
and a net that is not in the case. The capacitance to the lossy substrate is thus taken to
ground with no substrate resistance under it. Each net's ground capacitance and each pair's
coupling capacitance are split over its segments by length, half of a segment's share at each of
its nodes, and a coupling capacitor joins nodes at the same axial position, so the sum over the
nodes equals the extraction's total.

The isolated line m4_long is compared with the technology LEF by hand: met4 CPERSQDIST and
EDGECAPACITANCE read from the tlef give 151.78 fF for 0.3 um by 2000 um, and Magic gives
151.79 fF (tests/test_capacitance.py, bound 2 %). The RC limit keeps R_DC per segment at the
corner and the capacitance. The SPEF holds the signal lines of a case as the harness of a path
kind wires them, with the driver pin at the near end and the load pin at the far end, R_DC per
segment and the capacitance at the segment nodes. Power buses are no nets to OpenSTA, so a
signal line's coupling to a bus is added to its ground capacitance at that node. Coupling
between two signal lines is written in both nets, as the standard has it, and OpenSTA folds it
into each net's ground capacitance.

Far-end transient
-----------------

A 0 to 1.8 V ramp of 50 ps through 200 ohm drives one line at its near end, with 5 fF at its far
end. Quiet signal lines have 50 ohm to ground at the near end and are open at the far end, and
power buses are grounded at both ends. Each line with a ground port is driven in turn. The RC
limit runs first: its near-end 10 to 90 % rise time t_r gives f_sig = 0.35 / t_r, and the full
and windowed models are extracted at f_sig with the same capacitance. Every transient deck has a
0.1 ps maximum step, ``reltol=1e-4``, KLU and one thread. The stop time is six Elmore delays of
the driven line after the ramp (twelve for the RC limit, whose step response is also integrated),
and the far end must lie within 1 % of the swing of its final value over the last tenth of the
run, or the run fails.

The decks integrate with Gear's method. With the trapezoidal rule the windowed m4_sig8 model in
the chain form rings numerically once the edge reaches it, and ngspice's time step falls from 0.1 ps to about
0.04 ps: 28 ps of the sig0 run took ten minutes. On m4_long the two methods agree to 0.005 ps in
delay and 0.0001 ps in slew.

Delay is the time from the source ramp's 50 % crossing to the far end's, and slew the far
end's 10 to 90 % time. Each crossing is found by linear interpolation between the two raw
samples that bracket it, the first crossing of each threshold is used, and a later crossing is
recorded with the figure. A node that starts on the wrong side of its 50 % level, crosses in the
wrong direction first, or never crosses is an error naming the run folder. Two checks hold the
measurement to hand calculations: a single-pole RC step gives ln 2 RC and ln 9 RC for both edges
(tests/test_waveform.py), and the first moment of the far end's step response of m4_long's
RC limit equals the Elmore delay summed over the written ladder within 1 % (row
elmore_m4_long).

The windowed model runs in its K-element form (Windowed netlist). The row window_tran_CASE holds
the worst difference of the windowed model's far-end delay and slew from the full model's, over
the driven lines, as a share of its bound, the larger of 5 % of the full model's figure and 2 ps;
the bench prints both figures per line, and each figure's method names the netlist form that was
simulated. In CI the bench of m4_sig8 drives sig0 and sig7 alone, for the budget (pending list). A patch that doubles the K-element writer's inductance must fail window_tran_m4_long. On the short lines a 200 ohm
source hides a factor 2 in L, so the patch is planted on m4_long alone.

ESD substitute of the gpiov2
----------------------------

The gpiov2 runs as a whole cell from the kit's fd_io SPICE netlist with the combined library. Its
input path's local ESD nfet (esd_nfet_g5v0d10v5, drawn 5.4 um wide and 0.6 um long) lies below
that library's only bin of the model, which starts at 17.495 um, and ngspice stops with 'could
not find a valid modelname'. Every run therefore copies the netlist into its run folder and
replaces that card with the same model at w = 17.495 um and m = 5.4/17.495, so that m w, and
with it the device's current and capacitance per drawn width, keeps the drawn 5.4 um. The second
choice, the plain nfet_g5v0d10v5 of the same oxide at the drawn size, moves the PAD-to-IN delay
by under 0.1 ps (reports/esd_substitute.md). With VTRIP_SEL low the input buffer is a CMOS
receiver on vddio, so PAD swings 0 to 3.3 V at tt and IN 0 to 1.8 V. The run folder also holds a
copy of the combined library's start-up file as .spiceinit, which selects the compatibility mode
the models need.

Cell paths
----------

Each signal line of a case is played back between kit cells at transistor level, one path kind
at a time, with every other line quiet and terminated as in the far-end transient.

========  ==================================  ============================  ====================
path      driver                              load                          whole path ends at
========  ==================================  ============================  ====================
in_clk    gpiov2, PAD to IN                   clkbuf_8 A                    X
in_inv    gpiov2, PAD to IN                   inv_4 A                       Y
in_dff    gpiov2, PAD to IN                   dfxtp_1 D (CLK held low)      the D pin
out_pad   buf_16, A to X                      gpiov2 OUT                    PAD
========  ==================================  ============================  ====================

The line's node 0, its near end, is the driver pin, and its last node the load pin, as in the
SPEF. The gpiov2 pins follow the pin table of the architecture, from the same table as the
Verilog harness (fern/parasitics/spef.py): DM 001, OE_N high and INP_DIS low in the input paths,
DM 110, OE_N low and INP_DIS high in out_pad, ENABLE_VDDIO at vccd in both, and ENABLE_VDDA_H and
ENABLE_VSWITCH_H low. The analog buses AMUXBUS_A and AMUXBUS_B have 1 Mohm to ground so that they
have a DC path. The supplies come from the signoff corner (vccd at vdd; vddio, vddio_q, vswitch and
vdda at vddio). PAD takes a straight 1 ns ramp from 0 to vddio and back, and buf_16 A a 100 ps
ramp from 0 to vdd and back. Both rise at 0.2 ns, and the corner sets the fall and the length of
the run (fern/paths/cellpath.py, ``TIMELINES``).

======  ============  ===============  ==========  ================
corner  PAD falls at  input run ends   A falls at  output run ends
======  ============  ===============  ==========  ================
tt, ff  3 ns          5.5 ns           6 ns        12 ns
ss      3.5 ns        7 ns             8 ns        16 ns
======  ============  ===============  ==========  ================

PAD carries 5 pF, and X, Y and Q 5 fF. Before each falling edge and at the end of the run every
measured node must lie within 2 % of its swing from its rail over the last tenth of the half
period, or the run fails. The halves are set by the slowest line of the playback sample, m4_long
sig0. In its RC-limit runs every node of the input paths came within 2 % of its rail 1.9 ns after
the start of PAD's edge at tt and 2.4 ns at ss, and PAD in out_pad 4.5 and 6.2 ns after the start
of A's edge. The tt halves leave too little room for ss, so ss has its own. With these halves
every node of the sample lines settled at least 0.6 ns before its check began at ss, 0.7 ns at ff
and 0.3 ns at tt (m4_long sig0 in each).

Each path runs with the RC limit first. The driver pin's 10 to 90 % time of the faster edge gives
f_sig = 0.35 / t_r, and the windowed model, and in the playback bench also the full model, are
extracted at that f_sig with the same capacitance. The windowed model runs in its K-element form. The decks use Gear integration, KLU,
``reltol=1e-4``, one thread and a 10 ps maximum step. With a coarser step the RC limit's run
alone takes steps too long for its edges: on m4_sig3 sig1 in_clk the RC limit's load-pin slew
read 78.76, 79.26, 81.08 and 81.10 ps at maximum steps of 5, 10, 20 and 50 ps, while the windowed
and full models stayed within 0.5 ps of each other at every step.

Two solver settings differ from the far-end transient. The current tolerance ``abstol`` is 1 nA
instead of 1 pA, because with KLU the windowed m5_ring_bus model, whose buses are grounded at
both ends, needed 18 Newton iterations a time point after the input edge instead of about 3, and
a path run did not finish in 20 minutes. With 1 nA it took 26 s, and on m4_sig3 sig1 in_clk
every figure moved by at most 0.03 ps. The operating point takes up to 500 iterations and 100
steps of gmin and source stepping (``itl1``, ``gminsteps``, ``srcsteps``). It is found once per
path, in an ngspice run of its own with the RC limit (op.sp, written to op.raw), and every
model's transient, the RC limit's included, starts Newton from it. It holds for every model,
because the line carries no DC current. Each transient deck holds a ``.nodeset`` card for every
node outside the line model and the devices. Without this, the gpiov2's operating point failed
gmin and source stepping on some paths and fell back to a transient operating point that did not
end (the output mode with the full m4_sig3 model, the input mode with the windowed model of
m4_sig3 sig0, and at commit bee190b, whose decks put 1 Gohm from every node to ground instead,
the input mode with the full m4_sig3 model). With it those runs converged at once. The shunt of
bee190b moved the load-pin delay from PAD of m4_sig3 sig1 in_clk by +1.1 ps and -0.3 ps (of 1003
and 1131 ps), alike with every model.

The operating-point run pivots at KLU's default threshold of 1e-3 (``option pivrel=1e-3`` in its
control block). The transients pivot at 0.1 at tt and ss and at 1e-3 at ff. At ff with 0.1 the
RC-limit run of m4_long sig0 in_clk failed gmin and source stepping, and its transient operating
point had not ended after more than 10 minutes, while with 1e-3 the operating point converged at
once. From that operating point the in_clk and in_inv transients ran through at 0.1, but the
in_dff transient failed gmin and source stepping again and stopped on a time step too small in
its transient operating point. At 1e-3 it ran through.

Delays run between the 50 % points of each node's own swing (PAD 0 to vddio, IN, X, Y and the
core nodes 0 to vdd), and slews are 20 to 80 % times, the thresholds of the hd and gpiov2 Liberty
files, found from the raw files as in the far-end transient. Every figure is named by the edge of
the path's source, and in_inv's output makes the opposite edge. The rising edge is measured up to
the start of the source's fall and the falling edge from there on, so a later crossing recorded
with a figure lies within its own half of the run.

========================  ==============================================================
figure                    span
========================  ==============================================================
load_delay                source (PAD or A) to the load pin
load_slew                 20 to 80 % at the load pin
net_delay                 driver pin to load pin
driver_slew               10 to 90 % at the driver pin, which sets f_sig
total_delay, total_slew   source to the end of the whole path, and the slew there
========================  ==============================================================

Cells
~~~~~

``fern run`` simulates the path cells as extracted from the kit's layout, because the kit's plain
SPICE netlists carry no junction areas (AD, AS, PD, PS) and no wiring capacitance. Magic extracts
each cell once per kit into ``build/kit_cells/KIT`` (``python -m fern.paths.extraction``, or the
first ``fern run`` that needs it) with the kit's technology file and start-up script, writing
device areas and perimeters and every capacitance to ground and between nets, and no resistance
(``magic/extract_cells.tcl``). The hd cells are read from the kit's GDS and the gpiov2 from the
kit's Magic views, because Magic's reading of the fd_io GDS with the same technology drops devices:
in a trial the extracted gpiov2 held 606 of the 686 nfet_g5v0d10v5 of its netlist. A second netlist
of the same extraction, written as the kit's LVS flow writes it, is compared by netgen with the
kit's own netlist and netgen set-up, and a cell is kept only on a unique match. Every line of
Magic's log is read: read errors, extraction errors and nodes that ext2spice did not find are
recorded by cell, an unknown message fails the extraction, and LVS decides whether any of them lost
a device or a net. A match with property errors (a device of another width or length) is no match.
ext2spice's lines on a node it did not find (16 on the gpiov2) each drop a parasitic capacitor that
LVS cannot see; they are counted, not bounded. A kept extraction is reused while the kit files, the
Magic script, this preparation code and the Magic and netgen programs are as they were. ``build/kit_cells/KIT/record.json`` holds the Magic and netgen versions, the
commands, the times and these counts, and reports/kit_cells.md summarises one extraction.

The flat netlist is then prepared for simulation. Magic writes the kit's metal shorts (the
``rmetal`` regions that separate net names in the layout) as res_generic_m devices 10 nm long, a
few milliohms each. With them the gpiov2's operating point failed gmin and source stepping and fell
back to a transient operating point, and the transient of one RC-limit path (m4_long sig0 in_clk
at tt) took 216 s of ngspice. Their two nodes are therefore joined, and the same transient took
69 s, its operating point converging at once. Each node that only capacitors reach (floating metal)
gets 1e12 ohm to ground, so that the operating point has a DC path. Zero capacitors are left out,
and parallel fingers of one device (same nets, width and length) become one card with the instance
multiplier ``m``, the mean drain and source areas, and perimeters whose part beyond the width is the
mean sidewall. The kit's BSIM4 cards count the gate edge in a perimeter and take a finger's sidewall
as its perimeter less its width, never below zero, and Magic gives a shared diffusion's whole area
and perimeter to one finger, so a mean perimeter would lose sidewall. The merge must keep, per device
model, the totals of m w, of the junction areas and of the sidewall, or the preparation fails. These
two steps cut the same transient to 66 s and moved its load-pin and whole-path delays by at most
0.1 ps. Against mean perimeters (commit ce88090, which the cell-arc study used) the whole out_pad
path of m4_long sig0 at tt is 1.0 ps slower rising and 1.2 ps falling, of 4.58 and 4.73 ns, and
in_clk moved by under 0.001 ps. ``fern run --cells plain`` simulates the kit's plain netlists instead, the four
hd cells from the hd SPICE library and the gpiov2's subcircuit tree from the fd_io netlist. Both
run under the combined library's section of the corner, and the case report and case.json
(``path_netlists``) say which.

The extracted gpiov2 is slower than the plain one, so its paths have longer halves. On m4_long
sig0 every input-path node came within 2 % of its rail 2.55 ns after the start of PAD's edge at
tt, 3.29 ns at ss and 1.90 ns at ff, and PAD in out_pad 6.50, 9.13 and 4.13 ns after the start of
A's edge.

============================  ============  ===============  ==========  ================
cells, corner                 PAD falls at  input run ends   A falls at  output run ends
============================  ============  ===============  ==========  ================
extracted, tt and ff          3.5 ns        7 ns             8 ns        16 ns
extracted, ss                 4.5 ns        9 ns             11 ns       22 ns
============================  ============  ===============  ==========  ================

The playback bench takes its cells from signoff: the hd cells as the kit's layout extracted with C
(``parasitics = "c"``, the netlists from which the kit's tables were made) and the gpiov2 from the
fd_io SPICE netlist (``schematic``). FERN's extracted gpiov2 can be given to signoff's ``[[cell]]``
entry as ``netlist = "build/kit_cells/sky130A/sky130_fd_io__top_gpiov2.spice"``, with the bench
run as ``benches/path_window.py --gpio extracted``, but CI keeps the plain gpiov2 for the budget
(pending list). In every netlist the gpiov2's narrow ESD nfet is replaced as described in the
section before. The plain netlist holds the card once (5.4 um wide), in a subcircuit that the
gpiov2 places twice, and the flat extraction holds one card for each placement (5.57 um wide, as
Magic measures the layout). The substitute keeps each drawn width, and the extracted areas and
perimeters, through its multiplier.

Playback
~~~~~~~~

Neither OpenSTA nor Yosys reads the RLC subcircuits, so the bench path_window plays them back in
ngspice. It runs each path kind through one named line of each case with a signal line
(m4_sig3 sig1, m5_pg_sig sig0, m4_sig8 sig7, m4_long sig0, m5_ring_bus sig0) with the windowed and
the full model. In CI it runs out_pad alone through m4_sig8, for the budget (pending list). The row path_window holds the worst difference of load-pin delay and slew as a
share of its bound, the larger of 5 % of the full model's figure and 2 ps, and path_window_total
the worst difference of the whole-path delay, within 10 % of the full model's. A path whose
windowed model misses stands in the pending list as ``miss:path:CASE/LINE/KIND`` with its
measured error. The bench still runs and prints it, judges every other path, fails when none is
left, and fails when a listed path meets its bounds again. ``fern run`` then writes no windowed
model for it.

RLC against the RC limit
~~~~~~~~~~~~~~~~~~~~~~~~

``fern run`` runs every path kind through every signal line with the RC limit and the windowed
model, and writes paths.md and paths.png beside its index. The table gives, per case, line, path
kind and edge, each figure with both models and the difference in ps and percent, and the
histogram bins the net-delay and load-pin slew differences, RLC minus RC, with the bin counts in
the Markdown. ``python -m fern.paths.pathreport RUN_FOLDER`` writes the short summary
reports/cell_paths.md and its histogram from a run's records. In ``fern run --jobs 6`` at commit
bee190b (with the shunt above), over the 56 paths of the 14 signal lines and both edges, the net delay of the windowed
model lies within -0.83 and +1.16 ps of the RC limit's and the load-pin slew within -7.0 and +1.0
ps. The largest differences are on m4_long driven by buf_16 (out_pad, falling): +1.16 ps of
27.5 ps in net delay and -7.0 ps of 68.3 ps (-10.3 %) in load-pin slew. Through the gpiov2's
input path the load-pin delay from PAD changes by -1.2 to +0.06 ps of about 1.0 to 1.4 ns.

Cell arcs
~~~~~~~~~

Each cell arc on the paths is also simulated alone against its own table in the kit's Liberty of
the corner (``python -m fern.paths.arcs``, fern/paths/arcs.py, deck ``decks/cell_arc.sp``), so
that the error of a path can be told apart from that of its cells. The Liberty files are read by
fern/timing/liberty.py, and each arc's table is the one whose ``when`` holds for the pin states
of its path (the gpiov2 ties above).

==============  ==================  ===================  =========================================
arc             between slew        between load         where the paths operate the arc
==============  ==================  ===================  =========================================
gpiov2 PAD-IN   600 ps              100 fF               PAD's 1 ns ramp, IN into a line
gpiov2 OUT-PAD  100 ps              6 pF                 PAD's 5 pF and its own capacitance
clkbuf_8 A-X    150 ps              5 fF                 A from IN through a line, X into 5 fF
inv_4 A-Y       150 ps              5 fF                 A from IN through a line, Y into 5 fF
buf_16 A-X      60 ps               100 fF               X into a line and the gpiov2 OUT
==============  ==================  ===================  =========================================

Every arc runs at three points of its table: the between point, which must lie strictly between
grid points in both slew and load, and the two grid points at the lower and upper corners of the
table cell that holds it, taken from each corner's own grid. The input is a straight ramp,
because the Liberty names no driver waveform. Its 0 to 100 % time is the table slew times
``slew_derate_from_library`` over the span between the slew thresholds, so that its
threshold-to-threshold time divided by the derating is the table's input transition. One run
holds a rising and a falling edge, and delays and transitions are measured with the thresholds
of the Liberty file on each pin's own swing, the transitions divided by the derating. The output
carries the table load as a capacitor, except on PAD. The gpiov2's PAD tables count PAD's own
capacitance in their load (their first load is the Liberty PAD capacitance plus 10 fF, at every
corner) while the netlist carries that capacitance itself, so PAD is loaded by the table load
less the Liberty PAD capacitance.

Each edge gets its ramp and then four times the table's delay and transition plus 0.2 ns. The
input and output must hold their levels within 2 % of the swing before the first edge and over
the last tenth of each edge's span, or the run fails. The maximum step is the shorter of 10 ps
and a twentieth of the shortest expected output transition. The gpiov2 runs find their operating
point first and start the transient from it, and every deck pivots as the cell paths do.

The pins that load a line (clkbuf_8 A, inv_4 A, dfxtp_1 D with CLK low, buf_16 A and the gpiov2
OUT in the output mode) are ramped up and down by a voltage source. The capacitance over an edge
is the charge that the source delivers, the integral of its current over the edge's span, divided
by the swing. The current over the last tenth of the span, kept up over the whole span, must add
less than 2 % to that charge. The outputs carry 5 fF, and PAD 5 pF, as on the paths.

The report gives each figure with Liberty's value and the error in percent, the worst error per
arc, corner and netlist set, and, for each arc whose extracted netlist misses one of its figures
by more than 10 %, its pending row ``miss:arc:CELL/FROM_TO/CORNER``.

Static timing
-------------

OpenSTA reads the corner's hd and gpiov2 Liberty, the Verilog harness of a case and path kind and
the SPEF of its RC limit, and times the path of one line from the harness's source port to its end
(the output port, or the D pin of dfxtp_1) through the template ``sta/arrivals.tcl``. Arrivals and
slews are reported by ``report_checks`` with six digits in ps, and every line of the output is
read: an unknown line, a missing pin, a path that OpenSTA did not find, or any warning or error
after the Liberty fails the comparison. The same RC limit, written by the same code, is simulated
between the same cells in the ngspice run of the path (Cell paths), and the harness and SPEF are
written from that model.

The source ports get the ngspice run's ramps as input transitions: the source is a straight ramp
from rail to rail, and its 20 to 80 % time (600 ps for the 1 ns PAD ramp, 60 ps for the 100 ps ramp
at buf_16 A) is the transition, because both libraries measure slews from 20 to 80 % with no
derating. Delays are between 50 % points in both tools. The output port carries the ngspice run's
load (5 fF on X and Y, 5 pF on PAD). Capacitance is Magic's nominal extraction at every corner,
and the resistance follows the corner.

The kit's netlists miss their own transition tables (the plain gpiov2 by up to 48 %, buf_16 by up
to 47 %), so a slew that OpenSTA takes from the Liberty differs from the ngspice run's for the
cell's reason alone. Each path is therefore timed twice. The first pass takes every slew from the
Liberty. The second sets the driver pin's slew (the gpiov2 IN pin, or buf_16 X) to the ngspice
run's 20 to 80 % slew with ``set_assigned_transition``. OpenSTA carries an assigned slew to the
load pins unchanged, so the second pass serves only the spans of the input paths. The load-pin
slew of OpenSTA is the ngspice run's driver-pin slew plus the degradation that OpenSTA gives the
wire in the first pass (its load-pin less its driver-pin slew). The wire delay is the same in both
passes.

============  ==================================================  ===========  ===========
figure        OpenSTA                                             pass         ngspice
============  ==================================================  ===========  ===========
net delay     driver pin to load pin                              first        net_delay
net slew      ngspice driver-pin slew plus the wire's             first        load_slew
              degradation
span delay    IN to X, Y or D; buf_16 A to the gpiov2 OUT pin     second (in)  span_delay
                                                                  first (out)
whole path    source port to the path's end                       first        total_delay
============  ==================================================  ===========  ===========

Errors are OpenSTA against ngspice in percent of ngspice. Row sta_nets judges the net delay and net
slew and row sta_paths the span delay, both edges, at 10 % over every path of the bench's sample.
A figure of a path may stand on the exclusion list: a pending row
``miss:sta_net:CASE/LINE/KIND/CORNER/FIGURE`` (net_delay or net_slew) or
``miss:sta_path:CASE/LINE/KIND/CORNER/span_delay`` with its measured error and the cell-arc errors
of the kit-cell study beside it. A listed figure must still miss, and the path's other figures are
judged. A listed figure whose error has moved more than 2 percentage points from its row's is
judged again, so that a fault which makes a listed net worse fails the row. A listed figure that
meets the bound, a row that the bench did not compare, and an empty judged set each fail the bench.
``fern run`` writes no harness and SPEF of a case and path kind at a corner where a line of it
stands on that list.

The path runs step at most 10 ps, which blurs net delays below a picosecond: on m4_sig3 sig1
in_inv at ff the RC limit's net delay was 0.6226 ps at a 10 ps step and 0.6083 ps at 1 ps, a
2.3 % change that moves its error against OpenSTA by as much (a rerun of that deck at a 1 ps step
in the review of this section, R10-5). A 1 ps step costs about four times the run time.

The whole paths through a gpiov2 arc (PAD to IN for the input paths, OUT to PAD for out_pad) are
judged only where that arc meets 10 % against its Liberty on every figure of the kit-cell study, on
the netlist that the paths simulate, with no study run that failed. On the plain gpiov2 that CI
simulates, both arcs miss at every corner, so whole paths are reported and not judged, and pending
rows ``miss:sta_paths_pad:ARC/CORNER`` name each missing arc. Where an arc meets, the bench prints
the worst whole-path error and fails unless a row sta_paths_pad judges it.

The worst-net report (``timing.md`` in the bench's folder, and beside the index of a ``fern run``
corner) gives per net and path both tools' figures in ps, the difference and the error, OpenSTA's
slews from the Liberty beside the ngspice slews, the RLC-against-RC difference of the net delay
where the windowed model was run, the cell-arc errors, and the largest magnitude of each column
with its name; magnitudes equal to rounding are all named.

The bench keeps each ngspice run by a digest of its deck, of every file the deck includes and of
the ngspice program, under ``build/memo/ngspice`` of the clone, and a run of the same deck and
files takes the kept raw file. A planted fault that changes no deck therefore reruns OpenSTA only.
