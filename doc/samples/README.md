# Samples

Two files of the case m4_sig3 at corner tt, copied unchanged from the output of `fern run` at
commit 3876cc8 (`fern run --out build/run`, folder `build/run/tt/m4_sig3/`):

| file | contents |
|---|---|
| `m4_sig3_rc_tt.sp` | RC-limit subcircuit: R_DC per segment at tt and Magic's capacitance at the segment nodes |
| `m4_sig3_in_clk.spef` | SPEF of the three signal lines as the in_clk harness wires them (gpiov2 IN to clkbuf_8 A) |

Both are written again by every run of that commit, byte for byte. `tests/test_samples.py` writes
them afresh and compares them with these copies apart from the commit in their headers.
