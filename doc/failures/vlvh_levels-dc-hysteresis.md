# vlvh_levels: the rail detectors show no hysteresis on slow sweeps

The vlvh_levels bench sweeps VAUX by DC points of 2 mV, up from 0.7 V to 1.8 V and back down,
with one detector held dim and one held bright from its own rail through 10 kOhm. A DC sweep
starts each point from the last, so a detector with hysteresis must trip higher on the way up
than on the way down. On the work tree's vlvh_detector schematic at 09:30 UTC it did not:

| Trip (V), first crossing of half of VAUX | tt | ss_cold | ff_hot |
|---|---|---|---|
| dim VL, rising and falling | 1.103, 1.103 | 1.121, 1.121 | 1.087, 1.097 |
| dim VH, rising and falling | 1.335, 1.335 | 1.371, 1.377 | 1.271, 1.271 |
| bright VL, rising and falling | 1.447, 1.453 | 1.457, 1.473 | 1.403, 1.423 |
| bright VH, rising and falling | 1.605, 1.623 | 1.585, 1.595 | 1.635, 1.661 |
| ABOVE_MIN, rising and falling | 0.939, 0.941 | 0.975, 0.981 | 0.923, 0.923 |
| Toggles past the first trip, all outputs | 12 | 28 | 28 |

Falling trips sit at or above the rising ones, and the outputs toggle over bands of 2 to
18 mV around their trips (bright VL at tt: high at 1.446 V, low at 1.448 V, high from
1.452 V). An aux pump that restarts at a toggling ABOVE_VL, or a latch cleared by a toggling
ABOVE_MIN, acts at the first crossing, which is what the bench reads; extra_crossings counts
the rest.

A rerun at tt at 10:40 UTC, after further changes to the schematic, gave dim VL 1.101 V up and
1.115 V down, dim VH 1.311 and 1.333 V, bright VL 1.471 and 1.479 V, and 24 toggles: still
no hysteresis of the right sign.

The hysteresis legs of the VL, VH and MIN stages are too weak, or of the wrong sign, at the
trip point. They must move the trip by more than the stage's offset at DC, so that a slow rail
crosses each level once. The brown-out margin (dim VL falling minus ABOVE_MIN falling) still
meets its 0.1 V at every corner: 0.162, 0.140 and 0.174 V.
