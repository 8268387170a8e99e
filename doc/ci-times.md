# Where CI spends its time

The tables are the output of `python3 scripts/ci_times.py FOLDER --runs` on the run folders of two `.ci/run` runs on clean clones on this machine's 8 cores: before, commit 8010c42 (43 minutes in all, 2602 s); after, commit da63d89 (24 minutes, nothing else running). Times from the folders' file times: a run starts when signoff writes its cells.spice and ends with its newest file. CPU seconds assume one thread a run; `flow` runs two, and its figure is its wall time. Seconds are counted from the first bench run of `signoff run signoff/balun.toml`; building, the tests and `signoff/balun_core.toml` (about a minute together) are outside them. Between the two, the whole-IP benches moved from Magic's netlist of the core to the same netlist with each device's fingers merged (`scripts/merge_fingers.py`), and the model, logic and flow benches were added; no sample, corner or row was removed.

## After (da63d89)

| bench | runs | CPU s | longest run s | from s | to s |
|---|---|---|---|---|---|
| cal | 20 | 3898 | 210 (tt_sample_7) | 0 | 584 |
| detcmp | 30 | 3429 | 123 (tt_sample_3) | 802 | 1364 |
| wake | 4 | 1397 | 355 (ss_cold) | 403 | 924 |
| det | 4 | 856 | 221 (tt) | 579 | 857 |
| cmp | 4 | 419 | 111 (ff_hot) | 770 | 911 |
| model | 1 | 254 | 254 (tt) | 402 | 656 |
| flow | 1 | 163 | 163 (tt) | 403 | 566 |
| trim | 9 | 37 | 7 (ff_hot_temp_-40) | 394 | 775 |
| lin | 1 | 13 | 13 (tt) | 398 | 411 |
| swap_ac | 34 | 12 | 0 (tt_sample_2) | 1251 | 1263 |
| startup | 8 | 6 | 1 (ss_hot_tramp_1e-06) | 400 | 402 |
| bias | 4 | 4 | 1 (ss_cold) | 752 | 757 |
| noise | 4 | 3 | 1 (ff_hot) | 399 | 401 |
| logic | 1 | 1 | 1 (tt) | 402 | 403 |
| all | 125 | 10491 | | 0 | 1364 |
    cal        ff_hot                       start      0 s  took    187 s
    cal        tt_sample_2                  start      0 s  took    183 s
    cal        tt_sample_3                  start      0 s  took    184 s
    cal        tt_sample_4                  start      0 s  took    187 s
    cal        ss_cold                      start      0 s  took    184 s
    cal        tt                           start      0 s  took    183 s
    cal        tt_sample_1                  start      0 s  took    187 s
    cal        ss_hot                       start      0 s  took    187 s
    cal        tt_sample_5                  start    183 s  took    196 s
    cal        tt_sample_6                  start    183 s  took    201 s
    cal        tt_sample_7                  start    184 s  took    210 s
    cal        tt_sample_8                  start    184 s  took    199 s
    cal        tt_sample_9                  start    187 s  took    209 s
    cal        tt_sample_10                 start    187 s  took    197 s
    cal        tt_sample_11                 start    187 s  took    208 s
    cal        tt_sample_12                 start    187 s  took    209 s
    cal        tt_sample_13                 start    379 s  took    194 s
    cal        tt_sample_14                 start    383 s  took    199 s
    cal        tt_sample_15                 start    384 s  took    200 s
    cal        tt_sample_16                 start    385 s  took    194 s
    trim       tt                           start    394 s  took      4 s
    trim       ss_cold                      start    395 s  took      4 s
    trim       ss_hot                       start    395 s  took      4 s
    trim       ff_hot                       start    396 s  took      3 s
    lin        tt                           start    398 s  took     13 s
    noise      tt                           start    399 s  took      1 s
    noise      ss_cold                      start    399 s  took      1 s
    noise      ss_hot                       start    399 s  took      1 s
    noise      ff_hot                       start    400 s  took      1 s
    startup    tt_tramp_1e-06               start    400 s  took      1 s
    startup    tt_tramp_0.0001              start    400 s  took      1 s
    startup    ss_cold_tramp_1e-06          start    401 s  took      1 s
    startup    ss_cold_tramp_0.0001         start    401 s  took      1 s
    startup    ss_hot_tramp_1e-06           start    401 s  took      1 s
    startup    ss_hot_tramp_0.0001          start    401 s  took      1 s
    startup    ff_hot_tramp_1e-06           start    402 s  took      1 s
    startup    ff_hot_tramp_0.0001          start    402 s  took      1 s
    model      tt                           start    402 s  took    254 s
    logic      tt                           start    402 s  took      1 s
    flow       tt                           start    403 s  took    163 s
    wake       tt                           start    403 s  took    349 s
    wake       ss_cold                      start    411 s  took    355 s
    wake       ss_hot                       start    566 s  took    342 s
    wake       ff_hot                       start    573 s  took    351 s
    det        tt                           start    579 s  took    221 s
    det        ss_cold                      start    583 s  took    217 s
    det        ss_hot                       start    584 s  took    217 s
    det        ff_hot                       start    656 s  took    202 s
    bias       tt                           start    752 s  took      1 s
    bias       ss_cold                      start    753 s  took      1 s
    bias       ss_hot                       start    755 s  took      1 s
    bias       ff_hot                       start    756 s  took      1 s
    trim       ss_hot_vdd_1.62              start    757 s  took      3 s
    trim       ss_hot_vdd_1.98              start    760 s  took      4 s
    trim       ff_hot_vdd_1.62              start    764 s  took      4 s
    trim       ff_hot_vdd_1.98              start    766 s  took      4 s
    trim       ff_hot_temp_-40              start    768 s  took      7 s
    cmp        tt                           start    770 s  took    102 s
    cmp        ss_cold                      start    775 s  took    102 s
    cmp        ss_hot                       start    799 s  took    104 s
    cmp        ff_hot                       start    800 s  took    111 s
    detcmp     tt_sample_1                  start    802 s  took    119 s
    detcmp     tt_sample_2                  start    857 s  took    119 s
    detcmp     tt_sample_3                  start    872 s  took    123 s
    detcmp     tt_sample_4                  start    877 s  took    123 s
    detcmp     tt_sample_5                  start    903 s  took    117 s
    detcmp     tt_sample_6                  start    907 s  took    120 s
    detcmp     tt_sample_7                  start    911 s  took    118 s
    detcmp     tt_sample_8                  start    920 s  took    117 s
    detcmp     tt_sample_9                  start    924 s  took    115 s
    detcmp     tt_sample_10                 start    977 s  took    107 s
    detcmp     tt_sample_11                 start    995 s  took    109 s
    detcmp     tt_sample_12                 start   1000 s  took    110 s
    detcmp     tt_sample_13                 start   1021 s  took    103 s
    detcmp     tt_sample_14                 start   1027 s  took    106 s
    detcmp     tt_sample_15                 start   1029 s  took    103 s
    detcmp     tt_sample_16                 start   1038 s  took    104 s
    detcmp     tt_sample_17                 start   1039 s  took    105 s
    detcmp     tt_sample_18                 start   1084 s  took    112 s
    detcmp     tt_sample_19                 start   1104 s  took    115 s
    detcmp     tt_sample_20                 start   1110 s  took    115 s
    detcmp     tt_sample_21                 start   1123 s  took    118 s
    detcmp     tt_sample_22                 start   1132 s  took    116 s
    detcmp     tt_sample_23                 start   1133 s  took    118 s
    detcmp     tt_sample_24                 start   1142 s  took    119 s
    detcmp     tt_sample_25                 start   1144 s  took    119 s
    detcmp     tt_sample_26                 start   1196 s  took    118 s
    detcmp     tt_sample_27                 start   1219 s  took    114 s
    detcmp     tt_sample_28                 start   1225 s  took    118 s
    detcmp     tt_sample_29                 start   1242 s  took    115 s
    detcmp     tt_sample_30                 start   1249 s  took    115 s
    swap_ac    tt                           start   1251 s  took      0 s
    swap_ac    ss_cold                      start   1251 s  took      0 s
    swap_ac    ss_hot                       start   1252 s  took      0 s
    swap_ac    ff_hot                       start   1252 s  took      0 s
    swap_ac    tt_sample_1                  start   1252 s  took      0 s
    swap_ac    tt_sample_2                  start   1253 s  took      0 s
    swap_ac    tt_sample_3                  start   1253 s  took      0 s
    swap_ac    tt_sample_4                  start   1254 s  took      0 s
    swap_ac    tt_sample_5                  start   1254 s  took      0 s
    swap_ac    tt_sample_6                  start   1255 s  took      0 s
    swap_ac    tt_sample_7                  start   1255 s  took      0 s
    swap_ac    tt_sample_8                  start   1255 s  took      0 s
    swap_ac    tt_sample_9                  start   1256 s  took      0 s
    swap_ac    tt_sample_10                 start   1256 s  took      0 s
    swap_ac    tt_sample_11                 start   1257 s  took      0 s
    swap_ac    tt_sample_12                 start   1257 s  took      0 s
    swap_ac    tt_sample_13                 start   1257 s  took      0 s
    swap_ac    tt_sample_14                 start   1258 s  took      0 s
    swap_ac    tt_sample_15                 start   1258 s  took      0 s
    swap_ac    tt_sample_16                 start   1259 s  took      0 s
    swap_ac    tt_sample_17                 start   1259 s  took      0 s
    swap_ac    tt_sample_18                 start   1259 s  took      0 s
    swap_ac    tt_sample_19                 start   1260 s  took      0 s
    swap_ac    tt_sample_20                 start   1260 s  took      0 s
    swap_ac    tt_sample_21                 start   1260 s  took      0 s
    swap_ac    tt_sample_22                 start   1261 s  took      0 s
    swap_ac    tt_sample_23                 start   1261 s  took      0 s
    swap_ac    tt_sample_24                 start   1261 s  took      0 s
    swap_ac    tt_sample_25                 start   1261 s  took      0 s
    swap_ac    tt_sample_26                 start   1262 s  took      0 s
    swap_ac    tt_sample_27                 start   1262 s  took      0 s
    swap_ac    tt_sample_28                 start   1262 s  took      0 s
    swap_ac    tt_sample_29                 start   1262 s  took      0 s
    swap_ac    tt_sample_30                 start   1262 s  took      0 s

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
