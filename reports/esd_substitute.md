# ESD substitute of the gpiov2 input path

Made by `python -m fern.paths.gpio esd` at commit 7f49489, tt, 25 C, vdd 1.8 V, vddio 3.3 V, the combined library's tt section. The input path's local ESD nfet esd_nfet_g5v0d10v5 is drawn 5.4 um wide, below the model's only bin (from 17.495 um), so ngspice refuses the kit's netlist. Each run replaces that card in a copy of the netlist. PAD ramps 0 to 3.3 V in 1 ns and back, IN is loaded with 5 fF, and the maximum step is 10 ps. Delay runs from PAD's 50 % point (1.65 V) to IN's (0.9 V).

| substitute | device | PAD to IN rise (ps) | PAD to IN fall (ps) |
|---|---|---|---|
| wmin | esd_nfet_g5v0d10v5 at the bin's smallest width w = 17.495 um with m = 5.4/17.495, so that m w keeps the drawn 5.4 um | 947.298 | 1055.138 |
| nfet | the plain nfet_g5v0d10v5 of the same oxide at the drawn w = 5.4 um and l = 0.6 um | 947.212 | 1055.050 |

FERN uses `wmin`. Against it, `nfet` moves the rising delay by -0.085 ps and the falling one by -0.088 ps.

- wmin rise: delay 947.3 ps, rise at pad to in, 50 % of 0 to 3.3 V, first 50 % crossing of source and far end, linear interpolation between the two raw samples that bracket the crossing (numpy), far end on its own swing of 0 to 1.8 V, a later crossing existed, raw file build/esd_substitute/wmin/gpio.raw
- wmin fall: delay 1055 ps, fall at pad to in, 50 % of 0 to 3.3 V, first 50 % crossing of source and far end, linear interpolation between the two raw samples that bracket the crossing (numpy), far end on its own swing of 0 to 1.8 V, from 1.1e+04 ps on, raw file build/esd_substitute/wmin/gpio.raw
- nfet rise: delay 947.2 ps, rise at pad to in, 50 % of 0 to 3.3 V, first 50 % crossing of source and far end, linear interpolation between the two raw samples that bracket the crossing (numpy), far end on its own swing of 0 to 1.8 V, a later crossing existed, raw file build/esd_substitute/nfet/gpio.raw
- nfet fall: delay 1055 ps, fall at pad to in, 50 % of 0 to 3.3 V, first 50 % crossing of source and far end, linear interpolation between the two raw samples that bracket the crossing (numpy), far end on its own swing of 0 to 1.8 V, from 1.1e+04 ps on, raw file build/esd_substitute/nfet/gpio.raw
