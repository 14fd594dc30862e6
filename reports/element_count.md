# Element count

Made by `python -m fern.windowcheck counts` at commit 660f9b9, corner tt, window level 2 and WEF 0.5. An element is one R, L or K line of the written netlist, one controlled term of an E, B or G source, or the capacitor or leak resistor of an integrator. The full model writes the mutual resistance of a branch as one B source; its zero-volt sense sources are not counted. The windowed chain form writes one E line per term, of mutual reluctance and then of mutual resistance. The K-element form writes one B source per branch for mutual resistance, a G per nonzero K_ij and one for the branch current, and an integrator (X) per branch. Unknowns are the node voltages and branch currents that ngspice solves for the subcircuit alone, as its `rusage equations` reports them less the ground row. A group is changed by the level when the level leaves out at least one segment of the aggressor's window that the sideways image reach did not already take in. Solves are the distinct group and span filament solves of one frequency, and their time is on one core. The ratio is that of the chain form's elements to the full model's.

| case | GHz | full | full elements | full unknowns | chain form | chain elements | chain unknowns | K-element form | K-element elements | K-element unknowns | ratio | largest group | groups changed by the level | solves | solve s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| m4_sig3 | 1 | R 30 L 30 K 435 B 870 | 1365 | 213 | R 30 L 30 E 690 + 690 | 1440 | 2853 | R 30 B 690 G 750 X 30 | 1530 | 153 | 1.055 | 30 | 0 of 30 | 9 | 0.2 |
| m4_sig3 | 20 | R 30 L 30 K 435 B 870 | 1365 | 213 | R 30 L 30 E 366 + 366 | 792 | 1557 | R 30 B 366 G 426 X 30 | 882 | 153 | 0.580 | 15 | 0 of 30 | 5 | 0.1 |
| m5_pg_sig | 1 | R 60 L 60 K 1770 B 3540 | 5430 | 423 | R 60 L 60 E 3162 + 3270 | 6552 | 13047 | R 60 B 3270 G 3282 X 60 | 6732 | 303 | 1.207 | 60 | 0 of 60 | 13 | 6.0 |
| m5_pg_sig | 20 | R 60 L 60 K 1770 B 3540 | 5430 | 423 | R 60 L 60 E 3162 + 3270 | 6552 | 13047 | R 60 B 3270 G 3282 X 60 | 6732 | 303 | 1.207 | 60 | 0 of 60 | 13 | 5.7 |
| m5_bus_pair | 1 | R 40 L 40 K 780 B 1560 | 2420 | 282 | R 40 L 40 E 720 + 720 | 1520 | 3002 | R 40 B 720 G 800 X 40 | 1640 | 202 | 0.628 | 22 | 0 of 40 | 11 | 2.3 |
| m5_bus_pair | 20 | R 40 L 40 K 780 B 1560 | 2420 | 282 | R 40 L 40 E 336 + 336 | 752 | 1466 | R 40 B 336 G 416 X 40 | 872 | 202 | 0.311 | 10 | 0 of 40 | 5 | 0.2 |
| m4_sig8 | 1 | R 128 L 128 K 8128 B 16256 | 24640 | 904 | R 128 L 128 E 15872 + 16128 | 32256 | 64392 | R 128 B 16128 G 16128 X 128 | 32640 | 648 | 1.309 | 128 | 0 of 128 | 5 | 1.9 |
| m4_sig8 | 20 | R 128 L 128 K 8128 B 16256 | 24640 | 904 | R 128 L 128 E 15872 + 16128 | 32256 | 64392 | R 128 B 16128 G 16128 X 128 | 32640 | 648 | 1.309 | 128 | 0 of 128 | 5 | 2.8 |
| m4_long | 1 | R 40 L 40 K 780 B 1560 | 2420 | 281 | R 40 L 40 E 858 + 910 | 1848 | 3657 | R 40 B 910 G 938 X 40 | 1968 | 201 | 0.764 | 27 | 0 of 40 | 31 | 0.1 |
| m4_long | 20 | R 40 L 40 K 780 B 1560 | 2420 | 281 | R 40 L 40 E 858 + 910 | 1848 | 3657 | R 40 B 910 G 938 X 40 | 1968 | 201 | 0.764 | 27 | 0 of 40 | 31 | 0.2 |
| m5_ring_bus | 1 | R 50 L 50 K 1225 B 2450 | 3775 | 355 | R 50 L 50 E 1050 + 1400 | 2550 | 5055 | R 50 B 1400 G 1150 X 50 | 2700 | 255 | 0.675 | 25 | 0 of 50 | 9 | 4.3 |
| m5_ring_bus | 20 | R 50 L 50 K 1225 B 2450 | 3775 | 355 | R 50 L 50 E 482 + 1050 | 1632 | 3219 | R 50 B 1050 G 582 X 50 | 1782 | 255 | 0.432 | 15 | 40 of 50 | 19 | 2.0 |

One far-end transient of each form on m4_sig8, sig7 driven (the deck of the far-end transient, stop at 190.9 ps), with the models extracted at f_sig = 5.451 GHz. The runs followed each other on one core after the counts above.

| form | ngspice s | far-end delay (ps) | far-end slew (ps) |
|---|---|---|---|
| full | 74.3 | 18.5105 | 61.9861 |
| windowed, K-element form | 49.7 | 18.5106 | 61.9886 |
| windowed, chain form | 137.3 | 18.5106 | 61.9887 |
