Design review: cases from a second reading of the plan
======================================================

Cases found by reading the plan and the specification, before simulation, that held for the
plan. Each is kept as a row of ``signoff/balun.toml`` (the project's own rows) or, for a part
not built yet, as an item of ``signoff/pending``.

1. Gain and phase on the extracted core
---------------------------------------

The specification wants both gains of at least -8 dB and a phase of 180 +- 10 degrees at every
corner on the extracted core, but the plan printed them only from ``cal``, which runs the
schematic, and ran the drawn core only through ``trim``, whose one locked row is the span.
Capacitance that the layout adds on OUTN moves the phase by about omega*R1*C (60 fF on 50 ohm is
2.6 degrees) and leaves the span almost where it was, so the phase could be missed with every
row passing.

Held. ``trim`` now prints ``gain_p_db``, ``gain_n_db`` and ``phase_deg`` at the code nearest
balance, from the same ``.ac`` as the span, and ``signoff/balun.toml`` judges them at every corner
(rows ``trim_gain_p``, ``trim_gain_n``, ``trim_phase``; ``phase_slow_budget`` keeps 172 degrees at
the slow corners on the schematic). The same rows, and ``step_max_db`` at 0.1 dB, go into the
drawn core's configuration ``signoff/balun_core.toml`` with the layout; until then they stand in
``signoff/pending``.

2. A repeat wake starts from powered-down detectors
---------------------------------------------------

After DONE the detectors are off; a wake is a new RSTN low of any length, so with a one-clock
pulse the first decision comes 500 ns after DET_EN rises, and the detectors' 200 ns settling
limit covered amplitude and code steps only, not turn-on from off. ``cal`` ran only the first
calibration after power-up, so a slow turn-on could pass every row and a wrong bit-4 decision
on a later wake would end the search far from balance.

Held. ``det`` now measures settling from DET_EN rising with the pair off (row ``det_turnon``,
400 ns at most), and the ``wake`` bench pulses RSTN low for one clock after DONE and judges the
second calibration's imbalance (row ``wake_imbalance``, +-1.0 dB) and time (``wake_cal_time``) at
every corner.
