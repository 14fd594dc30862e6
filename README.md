# FERN

FERN (frequency-dependent eddy-current reluctance netlister) builds reference RLC models of sky130
pad-ring wiring: parallel met4 and met5 signal lines and power buses over a lossy silicon substrate.
The inductive and resistive part is an extended PEEC model with complex images after "ESPRIT: A
Compact Reluctance Based Interconnect Model Considering Lossy Substrate Eddy Current". The models are
written as SPICE subcircuits and checked in ngspice. EDA developers use them to test their own
extractors and delay calculators.

## Set-up and use

Two commands, each of which sets up a Python 3.11 virtual environment in `.venv` first:

| job | command |
|---|---|
| main job: extract every committed case at tt and write full-model netlists and a report under `build/run/tt/` | `bash scripts/main` |
| tests: pytest, then `signoff run signoff/fern.toml` | `bash scripts/test` |

The machine must provide Python 3.11, ngspice, `$PDK_ROOT` with the sky130A kit, and `signoff`.
`signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off.
Every Python package FERN imports (numpy, scipy, spicelib, networkx, pytest, klayout) is served by
PyPI; `requirements.txt` pins the versions used.

`fern run [CASE ...] [--corner tt|ss|ff] [--sigma-si S/m] [--h-si m] [--wef X] [--level K]`
extracts cases.
`fern cases` writes the case GDS files in `tests/cases/` from `tests/cases/cases.toml`.

## Layout

| path | contents |
|---|---|
| `fern/` | stack reader, cases and GDS, mesh, inductance, image, full model, netlists, ngspice runner |
| `decks/` | ngspice deck templates |
| `benches/` | sign-off benches that rebuild their models from source and print figures |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the cases FERN writes itself |
| `doc/` | method notes and the design review table |

## Sign-off rows

| row | figure | bound |
|---|---|---|
| writer_z | ngspice AC impedance of the full-model netlist against a numpy solve of the same network, m4_sig3 and m5_pg_sig, every port, 1 to 20 GHz | 0.5 % |
| neumann | closed-form filament and bar partial inductance against quadrature of the Neumann integral | 1 % |
| image_l | L(h_eff) per unit length against the Eq. 3 kernel integrated from sigma_si and h_si, on the locked grid | 5 % at every point |
| table_offgrid | R and L per unit length interpolated off grid in frequency and height against direct extraction | 5 % |
| window_z_CASE | windowed against full port impedance in ngspice AC, every port, 1 to 20 GHz, one row per case | 5 % |

The faults image_added, coth_depth and sigma_1000 are patches under `tests/faults/` that must fail
image_l, images_dropped must fail window_z_m4_sig3 and vcvs_sign window_z_m5_bus_pair.

`fern run` writes, for every case and frequency, the full model and the windowed model (options
`--wef`, default 0.5, and `--level`, default 2). A case listed as `miss:window_z_CASE` in
`signoff/pending` gets no windowed model.

Everything else that the specification asks for stands in `signoff/pending` under `todo:` keys,
and unmet figures under `miss:` keys. CI prints that list and fails when it names an accuracy row.
