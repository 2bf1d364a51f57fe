# Planted faults of the independent Liberty check

Run: `python bench/libcheck_report.py -j 2 --report reports/libcheck.md`, commit 39674ad, 2026-12-18, corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, 2 worker processes on an 8-core machine; that script then also checked the planted faults, and their table moved here unchanged (its generator is now `python tests/faults/libfaults.py`)

Each fault (a deliberate test bug of tests/faults/libfaults.py) applied to a copy of the committed library, checked like the library itself (`ogris.verify.libcheck`, every cell); caught = the copy has a miss the library has not.

| fault | typ: caught by (cells) | slow: caught by (cells) | fast: caught by (cells) |
|---|---|---|---|
| cell_rise and cell_fall swapped | yes: cell_fall, cell_rise (40) | yes: cell_fall, cell_rise (40) | yes: cell_fall, cell_rise (40) |
| rise_transition and fall_transition swapped | yes: fall_transition, rise_transition (40) | yes: fall_transition, rise_transition (40) | yes: fall_transition, rise_transition (40) |
| positive_unate and negative_unate exchanged | yes: timing_sense (40) | yes: timing_sense (40) | yes: timing_sense (40) |
| setup_falling given the values of hold_falling | yes: setup_falling (4) | yes: setup_falling (4) | yes: setup_falling (4) |
| min_pulse_width replaced by its table's smallest value | yes: min_pulse_width (4) | yes: min_pulse_width (3) | yes: min_pulse_width (4) |
| max_capacitance set to the first load index | yes: max_capacitance (40) | yes: max_capacitance (40) | yes: max_capacitance (40) |
| cell_rise x 2 | yes: cell_rise (40) | yes: cell_rise (40) | yes: cell_rise (40) |
| cell_rise x 0.5 | yes: cell_rise (40) | yes: cell_rise (40) | yes: cell_rise (40) |
| cell_fall x 2 | yes: cell_fall (40) | yes: cell_fall (40) | yes: cell_fall (40) |
| cell_fall x 0.5 | yes: cell_fall (40) | yes: cell_fall (40) | yes: cell_fall (40) |
| rise_transition x 2 | yes: rise_transition (40) | yes: rise_transition (40) | yes: rise_transition (40) |
| rise_transition x 0.5 | yes: rise_transition (40) | yes: rise_transition (40) | yes: rise_transition (40) |
| fall_transition x 2 | yes: fall_transition (40) | yes: fall_transition (40) | yes: fall_transition (40) |
| fall_transition x 0.5 | yes: fall_transition (40) | yes: fall_transition (40) | yes: fall_transition (40) |
| rise_power x 2 | yes: rise_power (40) | yes: rise_power (40) | yes: rise_power (40) |
| rise_power x 0.5 | yes: rise_power (40) | yes: rise_power (40) | yes: rise_power (40) |
| fall_power x 2 | yes: fall_power (40) | yes: fall_power (40) | yes: fall_power (40) |
| fall_power x 0.5 | yes: fall_power (40) | yes: fall_power (40) | yes: fall_power (40) |
| leakage_power x 2 | yes: leakage_power (42) | yes: leakage_power (42) | yes: leakage_power (42) |
| leakage_power x 0.5 | yes: leakage_power (42) | yes: leakage_power (42) | yes: leakage_power (42) |
| cell_leakage_power x 2 | yes: cell_leakage_power (42) | yes: cell_leakage_power (42) | yes: cell_leakage_power (42) |
| cell_leakage_power x 0.5 | yes: cell_leakage_power (42) | yes: cell_leakage_power (42) | yes: cell_leakage_power (42) |
| capacitance x 2 | yes: capacitance (40) | yes: capacitance (40) | yes: capacitance (40) |
| capacitance x 0.5 | yes: capacitance (40) | yes: capacitance (40) | yes: capacitance (40) |
| rise_capacitance x 2 | yes: rise_capacitance (40) | yes: rise_capacitance (40) | yes: rise_capacitance (40) |
| rise_capacitance x 0.5 | yes: rise_capacitance (40) | yes: rise_capacitance (40) | yes: rise_capacitance (40) |
| fall_capacitance x 2 | yes: fall_capacitance (40) | yes: fall_capacitance (40) | yes: fall_capacitance (40) |
| fall_capacitance x 0.5 | yes: fall_capacitance (40) | yes: fall_capacitance (40) | yes: fall_capacitance (40) |
| max_capacitance x 2 | yes: max_capacitance (40) | yes: max_capacitance (40) | yes: max_capacitance (40) |
| max_capacitance x 0.5 | yes: max_capacitance (40) | yes: max_capacitance (40) | yes: max_capacitance (40) |
| setup_falling x 2 | yes: setup_falling (4) | yes: setup_falling (4) | yes: setup_falling (4) |
| setup_falling x 0.5 | yes: setup_falling (4) | yes: setup_falling (4) | yes: setup_falling (4) |
| hold_falling x 2 | yes: hold_falling (4) | yes: hold_falling (4) | yes: hold_falling (4) |
| hold_falling x 0.5 | yes: hold_falling (4) | yes: hold_falling (4) | yes: hold_falling (4) |
| min_pulse_width x 2 | yes: min_pulse_width (4) | yes: min_pulse_width (4) | yes: min_pulse_width (4) |
| min_pulse_width x 0.5 | yes: min_pulse_width (4) | yes: min_pulse_width (4) | yes: min_pulse_width (4) |
| ogris_qcrit_fc x 2 | yes: ogris_qcrit_fc (36) | yes: ogris_qcrit_fc (36) | yes: ogris_qcrit_fc (36) |
| ogris_qcrit_fc x 0.5 | yes: ogris_qcrit_fc (36) | yes: ogris_qcrit_fc (36) | yes: ogris_qcrit_fc (36) |
- ogris_typ_1p20V_25C.lib, cell_rise and cell_fall swapped: rise and fall within tolerance at every point checked in 0 cells.
- ogris_typ_1p20V_25C.lib, rise_transition and fall_transition swapped: rise and fall within tolerance at every point checked in 0 cells.
- ogris_slow_1p08V_125C.lib, cell_rise and cell_fall swapped: rise and fall within tolerance at every point checked in 0 cells.
- ogris_slow_1p08V_125C.lib, rise_transition and fall_transition swapped: rise and fall within tolerance at every point checked in 0 cells.
- ogris_fast_1p32V_m40C.lib, cell_rise and cell_fall swapped: rise and fall within tolerance at every point checked in 0 cells.
- ogris_fast_1p32V_m40C.lib, rise_transition and fall_transition swapped: rise and fall within tolerance at every point checked in 0 cells.
