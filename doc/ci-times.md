# Where CI spends its time

The tables are the output of `python3 scripts/ci_times.py FOLDER --runs` on the run folders of two `.ci/run` runs on clean clones on this machine's 8 cores: before, commit 8010c42 (43 minutes in all, 2602 s); after, commit e81ca6c (24 minutes, nothing else running). Times from the folders' file times: a run starts when signoff writes its cells.spice and ends with its newest file. CPU seconds assume one thread a run; `flow` runs two, and its figure is its wall time. Seconds are counted from the first bench run of `signoff run signoff/balun.toml`; building, the tests and `signoff/balun_core.toml` (about a minute together) are outside them. Between the two, the whole-IP benches moved from Magic's netlist of the core to the same netlist with each device's fingers merged (`scripts/merge_fingers.py`), and the model, logic and flow benches were added; no sample, corner or row was removed.

## After (e81ca6c)

| bench | runs | CPU s | longest run s | from s | to s |
|---|---|---|---|---|---|
| cal | 20 | 4308 | 232 (ff_hot) | 0 | 638 |
| detcmp | 30 | 3506 | 120 (tt_sample_18) | 826 | 1380 |
| wake | 4 | 1233 | 325 (tt) | 453 | 914 |
| det | 4 | 730 | 189 (ss_hot) | 635 | 867 |
| cmp | 4 | 390 | 99 (ff_hot) | 782 | 916 |
| model | 1 | 236 | 236 (tt) | 449 | 685 |
| flow | 1 | 160 | 160 (tt) | 450 | 611 |
| trim | 9 | 22 | 4 (ff_hot_temp_-40) | 441 | 785 |
| lin | 1 | 11 | 11 (tt) | 445 | 456 |
| swap_ac | 34 | 9 | 0 (tt_sample_24) | 1266 | 1272 |
| startup | 8 | 5 | 1 (ff_hot_tramp_1e-06) | 447 | 450 |
| bias | 4 | 4 | 1 (ss_cold) | 772 | 776 |
| noise | 4 | 2 | 1 (ff_hot) | 446 | 447 |
| logic | 1 | 0 | 0 (tt) | 450 | 450 |
| all | 125 | 10617 | | 0 | 1380 |
    cal        ss_cold                      start      0 s  took    222 s
    cal        ff_hot                       start      0 s  took    232 s
    cal        ss_hot                       start      0 s  took    227 s
    cal        tt                           start      0 s  took    222 s
    cal        tt_sample_1                  start      0 s  took    226 s
    cal        tt_sample_2                  start      0 s  took    226 s
    cal        tt_sample_3                  start      0 s  took    228 s
    cal        tt_sample_4                  start      0 s  took    223 s
    cal        tt_sample_5                  start    222 s  took    214 s
    cal        tt_sample_6                  start    222 s  took    217 s
    cal        tt_sample_7                  start    223 s  took    217 s
    cal        tt_sample_8                  start    226 s  took    214 s
    cal        tt_sample_9                  start    226 s  took    202 s
    cal        tt_sample_10                 start    227 s  took    216 s
    cal        tt_sample_11                 start    228 s  took    215 s
    cal        tt_sample_12                 start    232 s  took    221 s
    cal        tt_sample_13                 start    429 s  took    190 s
    cal        tt_sample_14                 start    436 s  took    199 s
    cal        tt_sample_15                 start    439 s  took    199 s
    cal        tt_sample_16                 start    440 s  took    197 s
    trim       tt                           start    441 s  took      2 s
    trim       ss_cold                      start    443 s  took      2 s
    trim       ss_hot                       start    443 s  took      3 s
    trim       ff_hot                       start    444 s  took      2 s
    lin        tt                           start    445 s  took     11 s
    noise      tt                           start    446 s  took      1 s
    noise      ss_cold                      start    446 s  took      1 s
    noise      ss_hot                       start    446 s  took      1 s
    noise      ff_hot                       start    446 s  took      1 s
    startup    tt_tramp_1e-06               start    447 s  took      1 s
    startup    tt_tramp_0.0001              start    447 s  took      1 s
    startup    ss_cold_tramp_1e-06          start    448 s  took      1 s
    startup    ss_cold_tramp_0.0001         start    448 s  took      0 s
    startup    ss_hot_tramp_1e-06           start    448 s  took      1 s
    startup    ss_hot_tramp_0.0001          start    448 s  took      1 s
    startup    ff_hot_tramp_1e-06           start    449 s  took      1 s
    startup    ff_hot_tramp_0.0001          start    449 s  took      0 s
    model      tt                           start    449 s  took    236 s
    logic      tt                           start    450 s  took      0 s
    flow       tt                           start    450 s  took    160 s
    wake       tt                           start    453 s  took    325 s
    wake       ss_cold                      start    456 s  took    316 s
    wake       ss_hot                       start    611 s  took    298 s
    wake       ff_hot                       start    619 s  took    294 s
    det        tt                           start    635 s  took    182 s
    det        ss_cold                      start    637 s  took    178 s
    det        ss_hot                       start    638 s  took    189 s
    det        ff_hot                       start    685 s  took    182 s
    bias       tt                           start    772 s  took      1 s
    bias       ss_cold                      start    773 s  took      1 s
    bias       ss_hot                       start    774 s  took      1 s
    bias       ff_hot                       start    775 s  took      1 s
    trim       ss_hot_vdd_1.62              start    776 s  took      2 s
    trim       ss_hot_vdd_1.98              start    778 s  took      2 s
    trim       ff_hot_vdd_1.62              start    778 s  took      2 s
    trim       ff_hot_vdd_1.98              start    780 s  took      2 s
    trim       ff_hot_temp_-40              start    780 s  took      4 s
    cmp        tt                           start    782 s  took     97 s
    cmp        ss_cold                      start    785 s  took     96 s
    cmp        ss_hot                       start    815 s  took     98 s
    cmp        ff_hot                       start    817 s  took     99 s
    detcmp     tt_sample_1                  start    826 s  took    112 s
    detcmp     tt_sample_2                  start    867 s  took    115 s
    detcmp     tt_sample_3                  start    880 s  took    117 s
    detcmp     tt_sample_4                  start    880 s  took    117 s
    detcmp     tt_sample_5                  start    908 s  took    113 s
    detcmp     tt_sample_6                  start    913 s  took    116 s
    detcmp     tt_sample_7                  start    914 s  took    118 s
    detcmp     tt_sample_8                  start    916 s  took    115 s
    detcmp     tt_sample_9                  start    939 s  took    117 s
    detcmp     tt_sample_10                 start    982 s  took    118 s
    detcmp     tt_sample_11                 start    997 s  took    116 s
    detcmp     tt_sample_12                 start    997 s  took    113 s
    detcmp     tt_sample_13                 start   1022 s  took    118 s
    detcmp     tt_sample_14                 start   1030 s  took    116 s
    detcmp     tt_sample_15                 start   1032 s  took    119 s
    detcmp     tt_sample_16                 start   1032 s  took    119 s
    detcmp     tt_sample_17                 start   1056 s  took    116 s
    detcmp     tt_sample_18                 start   1100 s  took    120 s
    detcmp     tt_sample_19                 start   1111 s  took    117 s
    detcmp     tt_sample_20                 start   1113 s  took    118 s
    detcmp     tt_sample_21                 start   1140 s  took    116 s
    detcmp     tt_sample_22                 start   1145 s  took    115 s
    detcmp     tt_sample_23                 start   1150 s  took    116 s
    detcmp     tt_sample_24                 start   1151 s  took    117 s
    detcmp     tt_sample_25                 start   1172 s  took    118 s
    detcmp     tt_sample_26                 start   1220 s  took    117 s
    detcmp     tt_sample_27                 start   1228 s  took    119 s
    detcmp     tt_sample_28                 start   1231 s  took    116 s
    detcmp     tt_sample_29                 start   1257 s  took    120 s
    detcmp     tt_sample_30                 start   1261 s  took    119 s
    swap_ac    tt                           start   1266 s  took      0 s
    swap_ac    ss_cold                      start   1267 s  took      0 s
    swap_ac    ss_hot                       start   1267 s  took      0 s
    swap_ac    ff_hot                       start   1267 s  took      0 s
    swap_ac    tt_sample_1                  start   1268 s  took      0 s
    swap_ac    tt_sample_2                  start   1268 s  took      0 s
    swap_ac    tt_sample_3                  start   1268 s  took      0 s
    swap_ac    tt_sample_4                  start   1268 s  took      0 s
    swap_ac    tt_sample_5                  start   1268 s  took      0 s
    swap_ac    tt_sample_6                  start   1268 s  took      0 s
    swap_ac    tt_sample_7                  start   1268 s  took      0 s
    swap_ac    tt_sample_8                  start   1269 s  took      0 s
    swap_ac    tt_sample_9                  start   1269 s  took      0 s
    swap_ac    tt_sample_10                 start   1269 s  took      0 s
    swap_ac    tt_sample_11                 start   1269 s  took      0 s
    swap_ac    tt_sample_12                 start   1269 s  took      0 s
    swap_ac    tt_sample_13                 start   1269 s  took      0 s
    swap_ac    tt_sample_14                 start   1269 s  took      0 s
    swap_ac    tt_sample_15                 start   1270 s  took      0 s
    swap_ac    tt_sample_16                 start   1270 s  took      0 s
    swap_ac    tt_sample_17                 start   1270 s  took      0 s
    swap_ac    tt_sample_18                 start   1270 s  took      0 s
    swap_ac    tt_sample_19                 start   1270 s  took      0 s
    swap_ac    tt_sample_20                 start   1270 s  took      0 s
    swap_ac    tt_sample_21                 start   1270 s  took      0 s
    swap_ac    tt_sample_22                 start   1271 s  took      0 s
    swap_ac    tt_sample_23                 start   1271 s  took      0 s
    swap_ac    tt_sample_24                 start   1271 s  took      0 s
    swap_ac    tt_sample_25                 start   1271 s  took      0 s
    swap_ac    tt_sample_26                 start   1271 s  took      0 s
    swap_ac    tt_sample_27                 start   1271 s  took      0 s
    swap_ac    tt_sample_28                 start   1272 s  took      0 s
    swap_ac    tt_sample_29                 start   1272 s  took      0 s
    swap_ac    tt_sample_30                 start   1272 s  took      0 s

## Before (8010c42)

| bench | runs | CPU s | longest run s | from s | to s |
|---|---|---|---|---|---|
| cal | 20 | 11161 | 630 (tt_sample_16) | 0 | 1720 |
| wake | 4 | 3745 | 979 (ss_hot) | 1131 | 2128 |
| detcmp | 30 | 3404 | 121 (tt_sample_2) | 1986 | 2526 |
| det | 4 | 811 | 206 (ss_hot) | 1645 | 1922 |
| cmp | 4 | 401 | 102 (tt) | 1885 | 2020 |
| trim | 9 | 96 | 17 (ff_hot_temp_-40) | 1090 | 1896 |
| lin | 1 | 49 | 49 (tt) | 1111 | 1160 |
| bias | 4 | 23 | 7 (ss_cold) | 1846 | 1869 |
| startup | 8 | 16 | 3 (ff_hot_tramp_1e-06) | 1120 | 1132 |
| swap_ac | 34 | 14 | 1 (tt_sample_3) | 2434 | 2447 |
| noise | 4 | 4 | 1 (ss_hot) | 1116 | 1120 |
| all | 122 | 19724 | | 0 | 2526 |
    cal        ff_hot                       start      0 s  took    529 s
    cal        tt                           start      0 s  took    515 s
    cal        tt_sample_1                  start      0 s  took    578 s
    cal        tt_sample_2                  start      0 s  took    555 s
    cal        tt_sample_3                  start      0 s  took    527 s
    cal        tt_sample_4                  start      0 s  took    524 s
    cal        ss_hot                       start      0 s  took    517 s
    cal        ss_cold                      start      0 s  took    529 s
    cal        tt_sample_5                  start    515 s  took    575 s
    cal        tt_sample_6                  start    517 s  took    573 s
    cal        tt_sample_7                  start    524 s  took    561 s
    cal        tt_sample_8                  start    527 s  took    599 s
    cal        tt_sample_9                  start    529 s  took    502 s
    cal        tt_sample_10                 start    529 s  took    565 s
    cal        tt_sample_11                 start    555 s  took    527 s
    cal        tt_sample_12                 start    578 s  took    571 s
    cal        tt_sample_13                 start   1031 s  took    614 s
    cal        tt_sample_14                 start   1083 s  took    585 s
    cal        tt_sample_15                 start   1085 s  took    585 s
    cal        tt_sample_16                 start   1090 s  took    630 s
    trim       tt                           start   1090 s  took     11 s
    trim       ss_cold                      start   1094 s  took     13 s
    trim       ss_hot                       start   1101 s  took     10 s
    trim       ff_hot                       start   1108 s  took      8 s
    lin        tt                           start   1111 s  took     49 s
    noise      tt                           start   1116 s  took      1 s
    noise      ss_cold                      start   1117 s  took      1 s
    noise      ss_hot                       start   1118 s  took      1 s
    noise      ff_hot                       start   1119 s  took      1 s
    startup    tt_tramp_1e-06               start   1120 s  took      3 s
    startup    tt_tramp_0.0001              start   1122 s  took      1 s
    startup    ss_cold_tramp_1e-06          start   1124 s  took      3 s
    startup    ss_cold_tramp_0.0001         start   1126 s  took      1 s
    startup    ss_hot_tramp_1e-06           start   1126 s  took      3 s
    startup    ss_hot_tramp_0.0001          start   1128 s  took      1 s
    startup    ff_hot_tramp_1e-06           start   1129 s  took      3 s
    startup    ff_hot_tramp_0.0001          start   1129 s  took      1 s
    wake       tt                           start   1131 s  took    970 s
    wake       ss_cold                      start   1132 s  took    873 s
    wake       ss_hot                       start   1149 s  took    979 s
    wake       ff_hot                       start   1160 s  took    923 s
    det        tt                           start   1645 s  took    201 s
    det        ss_cold                      start   1668 s  took    202 s
    det        ss_hot                       start   1670 s  took    206 s
    det        ff_hot                       start   1720 s  took    202 s
    bias       tt                           start   1846 s  took      6 s
    bias       ss_cold                      start   1852 s  took      7 s
    bias       ss_hot                       start   1859 s  took      5 s
    bias       ff_hot                       start   1864 s  took      5 s
    trim       ss_hot_vdd_1.62              start   1870 s  took      9 s
    trim       ss_hot_vdd_1.98              start   1870 s  took      9 s
    trim       ff_hot_vdd_1.62              start   1876 s  took     10 s
    trim       ff_hot_vdd_1.98              start   1879 s  took      9 s
    trim       ff_hot_temp_-40              start   1879 s  took     17 s
    cmp        tt                           start   1885 s  took    102 s
    cmp        ss_cold                      start   1887 s  took     99 s
    cmp        ss_hot                       start   1896 s  took    101 s
    cmp        ff_hot                       start   1922 s  took     98 s
    detcmp     tt_sample_1                  start   1986 s  took    118 s
    detcmp     tt_sample_2                  start   1988 s  took    121 s
    detcmp     tt_sample_3                  start   1998 s  took    120 s
    detcmp     tt_sample_4                  start   2005 s  took    119 s
    detcmp     tt_sample_5                  start   2020 s  took    117 s
    detcmp     tt_sample_6                  start   2083 s  took    108 s
    detcmp     tt_sample_7                  start   2100 s  took    108 s
    detcmp     tt_sample_8                  start   2104 s  took    106 s
    detcmp     tt_sample_9                  start   2109 s  took    105 s
    detcmp     tt_sample_10                 start   2118 s  took    106 s
    detcmp     tt_sample_11                 start   2125 s  took    106 s
    detcmp     tt_sample_12                 start   2128 s  took    108 s
    detcmp     tt_sample_13                 start   2138 s  took    107 s
    detcmp     tt_sample_14                 start   2191 s  took    112 s
    detcmp     tt_sample_15                 start   2208 s  took    115 s
    detcmp     tt_sample_16                 start   2211 s  took    113 s
    detcmp     tt_sample_17                 start   2215 s  took    114 s
    detcmp     tt_sample_18                 start   2224 s  took    117 s
    detcmp     tt_sample_19                 start   2230 s  took    113 s
    detcmp     tt_sample_20                 start   2236 s  took    115 s
    detcmp     tt_sample_21                 start   2244 s  took    114 s
    detcmp     tt_sample_22                 start   2303 s  took    113 s
    detcmp     tt_sample_23                 start   2323 s  took    111 s
    detcmp     tt_sample_24                 start   2324 s  took    121 s
    detcmp     tt_sample_25                 start   2329 s  took    119 s
    detcmp     tt_sample_26                 start   2341 s  took    118 s
    detcmp     tt_sample_27                 start   2343 s  took    120 s
    detcmp     tt_sample_28                 start   2351 s  took    114 s
    detcmp     tt_sample_29                 start   2358 s  took    117 s
    detcmp     tt_sample_30                 start   2417 s  took    109 s
    swap_ac    tt                           start   2434 s  took      0 s
    swap_ac    ss_cold                      start   2434 s  took      0 s
    swap_ac    ss_hot                       start   2435 s  took      0 s
    swap_ac    ff_hot                       start   2435 s  took      0 s
    swap_ac    tt_sample_1                  start   2435 s  took      0 s
    swap_ac    tt_sample_2                  start   2436 s  took      0 s
    swap_ac    tt_sample_3                  start   2436 s  took      1 s
    swap_ac    tt_sample_4                  start   2437 s  took      0 s
    swap_ac    tt_sample_5                  start   2437 s  took      0 s
    swap_ac    tt_sample_6                  start   2438 s  took      0 s
    swap_ac    tt_sample_7                  start   2438 s  took      0 s
    swap_ac    tt_sample_8                  start   2439 s  took      0 s
    swap_ac    tt_sample_9                  start   2439 s  took      0 s
    swap_ac    tt_sample_10                 start   2440 s  took      0 s
    swap_ac    tt_sample_11                 start   2440 s  took      0 s
    swap_ac    tt_sample_12                 start   2441 s  took      0 s
    swap_ac    tt_sample_13                 start   2441 s  took      0 s
    swap_ac    tt_sample_14                 start   2441 s  took      0 s
    swap_ac    tt_sample_15                 start   2442 s  took      0 s
    swap_ac    tt_sample_16                 start   2442 s  took      0 s
    swap_ac    tt_sample_17                 start   2443 s  took      1 s
    swap_ac    tt_sample_18                 start   2443 s  took      0 s
    swap_ac    tt_sample_19                 start   2444 s  took      0 s
    swap_ac    tt_sample_20                 start   2444 s  took      0 s
    swap_ac    tt_sample_21                 start   2445 s  took      0 s
    swap_ac    tt_sample_22                 start   2445 s  took      0 s
    swap_ac    tt_sample_23                 start   2445 s  took      0 s
    swap_ac    tt_sample_24                 start   2446 s  took      0 s
    swap_ac    tt_sample_25                 start   2446 s  took      0 s
    swap_ac    tt_sample_26                 start   2446 s  took      0 s
    swap_ac    tt_sample_27                 start   2446 s  took      1 s
    swap_ac    tt_sample_28                 start   2447 s  took      0 s
    swap_ac    tt_sample_29                 start   2447 s  took      0 s
    swap_ac    tt_sample_30                 start   2447 s  took      0 s
