# Element count

Made by `python -m fern.windowcheck counts` at commit dc71355, corner tt, window level 2 and WEF 0.5. An element is one R, L or K line of the written netlist or one controlled term of an E or H source (the full model writes the H chain of a branch as one POLY source, the windowed model one E line per term); the zero-volt sense sources of the full model are not counted. The windowed E terms are split into those of mutual reluctance and those of mutual resistance. A group is changed by the level when the level leaves out at least one segment of the aggressor's window that the sideways image reach did not already take in. Solves are the distinct group and span filament solves of one frequency, and their time is on one core.

| case | GHz | full | full elements | windowed | windowed elements | reluctance terms | resistance terms | ratio | largest group | groups changed by the level | solves | solve s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| m4_sig3 | 1 | R 30 L 30 K 435 H 870 | 1365 | R 30 L 30 E 1380 | 1440 | 690 | 690 | 1.055 | 30 | 0 of 30 | 9 | 0.3 |
| m4_sig3 | 20 | R 30 L 30 K 435 H 870 | 1365 | R 30 L 30 E 732 | 792 | 366 | 366 | 0.580 | 15 | 0 of 30 | 5 | 0.1 |
| m5_pg_sig | 1 | R 60 L 60 K 1770 H 3540 | 5430 | R 60 L 60 E 6432 | 6552 | 3162 | 3270 | 1.207 | 60 | 0 of 60 | 13 | 6.5 |
| m5_pg_sig | 20 | R 60 L 60 K 1770 H 3540 | 5430 | R 60 L 60 E 6432 | 6552 | 3162 | 3270 | 1.207 | 60 | 0 of 60 | 13 | 8.2 |
| m5_bus_pair | 1 | R 40 L 40 K 780 H 1560 | 2420 | R 40 L 40 E 1440 | 1520 | 720 | 720 | 0.628 | 22 | 0 of 40 | 11 | 2.4 |
| m5_bus_pair | 20 | R 40 L 40 K 780 H 1560 | 2420 | R 40 L 40 E 672 | 752 | 336 | 336 | 0.311 | 10 | 0 of 40 | 5 | 0.3 |
| m4_sig8 | 1 | R 128 L 128 K 8128 H 16256 | 24640 | R 128 L 128 E 32000 | 32256 | 15872 | 16128 | 1.309 | 128 | 0 of 128 | 5 | 3.8 |
| m4_sig8 | 20 | R 128 L 128 K 8128 H 16256 | 24640 | R 128 L 128 E 32000 | 32256 | 15872 | 16128 | 1.309 | 128 | 0 of 128 | 5 | 3.5 |
| m4_long | 1 | R 40 L 40 K 780 H 1560 | 2420 | R 40 L 40 E 1768 | 1848 | 858 | 910 | 0.764 | 27 | 0 of 40 | 31 | 0.2 |
| m4_long | 20 | R 40 L 40 K 780 H 1560 | 2420 | R 40 L 40 E 1768 | 1848 | 858 | 910 | 0.764 | 27 | 0 of 40 | 31 | 0.2 |
| m5_ring_bus | 1 | R 50 L 50 K 1225 H 2450 | 3775 | R 50 L 50 E 2450 | 2550 | 1050 | 1400 | 0.675 | 25 | 0 of 50 | 9 | 6.5 |
| m5_ring_bus | 20 | R 50 L 50 K 1225 H 2450 | 3775 | R 50 L 50 E 1532 | 1632 | 482 | 1050 | 0.432 | 15 | 40 of 50 | 19 | 2.9 |
