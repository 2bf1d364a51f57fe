# Independent check of the Liberty libraries

Run: `python bench/libcheck_report.py -j 2 --report reports/libcheck.md`, commit 39674ad, 2026-12-18, corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, 2 worker processes on an 8-core machine

Checker: `python -m ogris.verify.libcheck LIB` (ogris/verify/libcheck.py; decks ogris/verify/libexp.py, runner ogris/verify/libdecks.py, reader libparse.py/libmodel.py): its own SPICE decks with `.meas`, batch ngspice (one thread, one run folder per worker), reading only the library, the extracted netlists (klayout-pex 2.5D, identical parallel fingers merged), the Verilog models and the kit's models. Every cell, every corner. The damaged copies of each library it must reject are the test harness's: reports/libcheck-faults.md (`tests/faults/libfaults.py`). Tolerances: capacitance 3 %, cell_fall 2 %, cell_leakage_power 2 %, cell_rise 2 %, fall_capacitance 3 %, fall_power 5 %, fall_transition 3 %, hold_falling 3 ps, hold_rising 3 ps, leakage_power 2 %, min_pulse_width 3 %, ogris_qcrit_fc 1 %, rise_capacitance 3 %, rise_power 5 %, rise_transition 3 %, setup_falling 3 ps, setup_rising 3 ps.

Wall time (simulation cache as found, 8 cores available, -j 2): ogris_typ_1p20V_25C.lib 640 s, ogris_slow_1p08V_125C.lib 635 s, ogris_fast_1p32V_m40C.lib 703 s, 1977 s in all (that run also checked the planted faults, which have since moved to reports/libcheck-faults.md).

## Difference between the library and the checker, per entry type and corner

Relative entries: (library - measured) / measured; constraints in ps. Checks without a number (sense, type, function, flags) count the points that agree.

| entry | typ points | median | worst | slow points | median | worst | fast points | median | worst |
|---|---|---|---|---|---|---|---|---|---|
| capacitance | 44 | 0.022 % | 0.141 % | 44 | 0.030 % | 0.209 % | 44 | 0.018 % | 0.266 % |
| cell_fall | 176 | 0.043 % | 0.418 % | 176 | 0.044 % | 0.230 % | 176 | 0.045 % | 0.982 % |
| cell_leakage_power | 42 | 0.008 % | 0.037 % | 42 | 0.011 % | 0.043 % | 42 | 0.009 % | 0.041 % |
| cell_rise | 176 | 0.043 % | 0.320 % | 176 | 0.047 % | 0.237 % | 176 | 0.042 % | 0.517 % |
| clock | 8 | 8 agree | - | 8 | 8 agree | - | 8 | 8 agree | - |
| fall_capacitance | 44 | 0.028 % | 0.113 % | 44 | 0.038 % | 0.193 % | 44 | 0.017 % | 0.253 % |
| fall_power | 176 | 0.081 % | 3.448 % | 176 | 0.062 % | 4.026 % | 176 | 0.107 % | 2.865 % |
| fall_transition | 176 | 0.138 % | 0.477 % | 176 | 0.107 % | 0.564 % | 176 | 0.180 % | 0.512 % |
| function | 140 | 140 agree | - | 140 | 140 agree | - | 140 | 140 agree | - |
| hold_falling | 8 | 0.35 ps | 0.60 ps | 8 | 0.45 ps | 0.80 ps | 8 | 0.15 ps | 0.90 ps |
| latch | 4 | 4 agree | - | 4 | 4 agree | - | 4 | 4 agree | - |
| leakage_power | 98 | 0.008 % | 0.044 % | 98 | 0.007 % | 0.044 % | 98 | 0.005 % | 0.030 % |
| max_capacitance | 40 | 40 agree | - | 40 | 40 agree | - | 40 | 40 agree | - |
| min_pulse_width | 16 | 0.332 % | 0.831 % | 16 | 0.242 % | 0.608 % | 16 | 0.355 % | 1.311 % |
| ogris_qcrit_fc | 36 | 0.125 % | 0.125 % | 36 | 0.125 % | 0.125 % | 36 | 0.125 % | 0.125 % |
| rise_capacitance | 44 | 0.026 % | 0.327 % | 44 | 0.039 % | 0.401 % | 44 | 0.020 % | 0.288 % |
| rise_power | 176 | 0.386 % | 2.237 % | 176 | 0.291 % | 2.873 % | 176 | 0.367 % | 2.645 % |
| rise_transition | 176 | 0.156 % | 0.834 % | 176 | 0.123 % | 0.644 % | 176 | 0.178 % | 0.553 % |
| setup_falling | 8 | 0.50 ps | 1.00 ps | 8 | 0.30 ps | 0.70 ps | 8 | 0.55 ps | 0.70 ps |
| timing_sense | 44 | 44 agree | - | 44 | 44 agree | - | 44 | 44 agree | - |
| timing_type | 44 | 44 agree | - | 44 | 44 agree | - | 44 | 44 agree | - |
