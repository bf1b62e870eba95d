# Test cases

Inputs that the tests read, each made by the project itself.

| File | Made by |
|---|---|
| `extracted_two_caps.spice` | written for the wiring-capacitance reader's test |
| `diode_measure/schematic/esd_dp_n2.spice`, `diode_measure/extracted/esd_dp_n2.spice` | written for the test of one diode-table row, in the forms xschem and Magic write |
| `operating_small.json` | `plumb-guard operating`, with the exact command in its `generated` entry |
| `operating_sizing.json` | `plumb-guard operating`, with the exact command in its `generated` entry, for the whole sizing order |
| `diode_table.json` | a copy of `build/esd/table.json` from `make esd-table`, held equal to it by a `[[rebuilt]]` entry of `signoff/lna_a.toml` |
| `guard_ring_layouts.py` | written for the guard-ring check's test, which draws its small cells with it into a temporary folder, so no GDS is kept |
| `design_fold.json` | the fields of `build/lna_a/design.json` that the bias and clamp studies read, from the first folded run of `plumb-guard size specs/lna_a.toml` (M1 9, M2 5, M3 and M4 7 instances), rounded to six digits, for their tests |
