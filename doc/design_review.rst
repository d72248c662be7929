Design review
=============

The plan was reviewed against the specification and the locked limits before circuit work,
by reading and hand calculation. Each case below was found that way and then fixed in the
plan. A later reading of the plan added cases R9 to R13. The last column names the bench that now
covers the case, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With VAUX at 0 V an enable from the VAUX domain would hold the aux oscillator off, so
       the aux pump never clocks and cold start never begins.
     - blocks cold start
     - osc_aux runs from VPD and has an active-high STOP with a weak pull-down in the VPD
       domain, so an unpowered VAUX domain lets it run.
     - ``coldstart`` prints ``t_clk_ms``, the first aux clock edge.
   * - R2
     - Without an input capacitor the main pump's charge packets swing VPD by volts, far
       from the maximum-power point.
     - blocks efficiency
     - CIN of 1 nF (MIM) on VPD inside the core.
     - ``efficiency`` prints ``vpd_mean_v``, ``vmpp_v`` and ``vpd_ripple_mv``.
   * - R3
     - A plain inverter after a subthreshold detector stage draws hundreds of nA when VPD
       sits on a trigger, which breaks the always-on row and collapses VAUX.
     - blocks always-on draw and efficiency
     - Each detector ends in a current-starved regenerative stage with a few mV of
       hysteresis.
     - ``alwayson`` prints ``p_nw`` and the peak draw while VPD sweeps each trigger.
   * - R4
     - With VPD near LD370, BRIGHT moved VL to 1.4 V, the main-enable latch cleared and the
       regions flipped at the clock rate.
     - blocks typical efficiency
     - The latch clears only under the brown-out level, BRIGHT is hysteretic (set above
       LD370, cleared under LD310), is held dim until the first VH crossing and moves only
       the aux window, and the tt photodiode puts 1 uW at 0.395 V in the middle of WR4.
     - ``ramp`` counts latch clears and region changes on a slow light ramp (printed rows
       ``ramp_latch_clears`` and ``ramp_region_changes``). The region decode itself has no
       hysteresis yet, which is listed as open.
   * - R5
     - At ff_hot the calibration logic's leakage and the lvt bias currents, all on VAUX,
       eat the 100 nW of a cold start.
     - blocks cold start and efficiency at ff_hot
     - The calibration logic sits behind a header and the code bits in long-channel latches
       in detector_bank. The always-on bias is bounded at ff_hot.
     - ``coldstart`` and ``efficiency`` at ff_hot. The calibration logic and its header
       are not built yet.
   * - R6
     - The aux pump, sized only for cold start, cannot carry the running load on VAUX, so
       the main pump is off most of the time.
     - degrades efficiency
     - The aux pump is sized for at least 60 nA at 1.1 V from the tt operating point.
     - ``efficiency`` prints ``vaux_min_v`` and ``main_duty_pct``.
   * - R7
     - A truncating 4-bit search ends up to a whole LSB from the tap, and a small LSB cannot
       cover the untrimmed spread.
     - blocks trigger rows
     - A half-LSB leg is on during the search, so the result rounds. LSB about 8 mV, and the
       untrimmed spread is held inside the trim range.
     - ``trim`` over 16 mismatch samples at every corner, untrimmed error printed.
   * - R8
     - Without a handshake the search can run before the host reference is up and keep bad
       codes.
     - degrades yield
     - CAL_REQ out and CAL_GO in, and no search without CAL_GO.
     - ``logic`` (Icarus, row ``logic_bench``) runs late, absent and early CAL_GO and a
       CAL_GO lost during the search, and fails if any codes but mid-scale are kept without
       CAL_GO.
   * - R9
     - In dim light at ff_hot the aux pump restarts at VL (1.1 V), which was also where the
       main-enable latch cleared. The main pump then stayed off until VAUX was back at VH,
       about two thirds of the time, and 30% efficiency fell to about 10%.
     - degrades efficiency
     - vlvh_detector has a third output, ABOVE_MIN, in both modes under the dim VL (0.94 V
       at tt, 0.97 V at ss_cold, 0.87 V at ff_hot, rising; schematic, bench ``vlvh_levels``
       in the sign-off run of a40921e). Only that
       brown-out level clears the latch.
     - ``latch`` walks VAUX through two dim cycles and a brown-out, and prints
       ``dim_clears`` (row ``main_enable_dim``) and ``brownout_clears``.
   * - R10
     - At ff_hot the plan let always-on blocks take 40 nW and latches and control 20 nW, all
       on VAUX. With 100 nW available and the aux pump at about 40%, at most 40 nW reaches
       VAUX, so a cold start at ff_hot stalls under VH; at 50 nW available the model row
       would spend about 150 nW of photodiode power on standby alone.
     - blocks cold start and model efficiency at ff_hot
     - Bound the whole ff_hot standby load on VAUX, latches and control included, to about
       10 nA up to 1.3 V, and all VAUX loads at 50 nW available, clocks and gate drive
       included, to 15 nW.
     - Open. ``alwayson`` at ff_hot printed 83 nW for the always-on blocks alone when this
       case was found, and 50.7 nW with latches and control in the sign-off run of a40921e
       (schematic); the iref_tune share is fixed (R16), and
       ``coldstart`` and ``efficiency`` at ff_hot show the cost; the bound stands on the
       pending list.
   * - R11
     - An efficiency run that ends while VAUX coasts from VH on its 100 pF leaves out the
       aux pump's share of the photodiode, worth several points.
     - gives a false pass of the efficiency rows
     - Average over whole aux cycles, from one aux restart to a later one, at least 1 ms
       after the main enable; a run without two such restarts has no figure.
     - ``efficiency`` pauses at each aux restart and prints ``window_ms``; the unit tests of
       hiplux/efficiency.py fail a window without two restarts. The agreement bench calls the
       efficiency bench's own measurement, so it reads the same window; it runs outside CI
       (``make agreement``).
   * - R12
     - The calibration search names no clock and no settling time. If the main clock, whose
       timing capacitor follows WR[3:0], paces the search, a step can be 7 us against the
       65 us a detector needs.
     - degrades the trigger rows in the full run
     - A clock with a fixed timing capacitor that runs through the whole search, and a step
       derived from the detector's worst settling time, used in the trim bench too.
     - ``cal_clock`` prints the calibration clock's highest frequency at each corner over VLOG
       1.1 to 1.6 V (row ``cal_clock_max``, at most 2.56 kHz), and ``logic`` fails a step
       shorter than 512 cycles after the READY strobe, 0.2 s at that clock against the 0.13 s
       decision of ``trim --steps`` at ss, 0 C. ``cosim`` runs one search at tt with the clock
       leaf and the extracted bank, with 40 settling cycles a step to keep the run near 15
       CPU minutes.
   * - R13
     - A search run in bright light sits at VAUX 1.4 V to 1.6 V, and the codes are then used
       at 1.1 V in dim light, a rail step the trim bench never makes.
     - degrades the trigger rows
     - On CAL_GO, force the dim VL/VH levels, start the search once VAUX is down at 1.3 V,
       and keep the dim levels until the codes are loaded.
     - ``logic`` fails any decision taken without the forced dim levels or with its model of
       VAUX still over the dim VH; the planted fault ``cal_dim_wait_ignores_vaux``, which
       starts the search without waiting for ABOVE_VH to fall, is caught on ``logic_bench``.

Review of the first harvester
-----------------------------

The first harvester on transistors was then read as netlists and run block by block at tt,
ss_cold and ff_hot. The cases below were shown by those runs (schematic). R23 to R27 concern
the detector bank's temperature law, decision time, trim step and drawing, which the bank's
redesign took up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At ss, 0 C the aux clock ran at about 1.2 kHz at VPD 0.35 V with 170 us driver edges,
       and the aux pump gave about 2 nA into 1.0 to 1.3 V, so VAUX needed about 60 ms to
       reach VH.
     - blocks cold start
     - Reference with a flatter temperature law, aux clock of at least 5 kHz at ss_cold and
       0.35 V, aux pump drivers from VPD with their bodies tied to their gates, and 20 pF
       flying stages.
     - ``coldstart`` at ss_cold and the aux-only cold start ``auxstart`` at every corner.
   * - R15
     - At ff_hot the aux clock ran at 330 kHz at VPD 0.35 V, the aux pump drew ten times the
       photodiode's current, VPD collapsed to 0.21 V and VAUX stalled.
     - blocks cold start
     - The reference is one nfet_01v8_lvt diode from VPD, whose current at a fixed VPD moves
       far less over the corners, and osc_aux stops in bursts while VPD is under a trip near
       the maximum-power point, set by the nfet_01v8 to nfet_01v8_lvt threshold difference.
     - ``auxstart`` prints mean VPD against the maximum-power point (row
       ``auxstart_tracking``), and ``coldstart`` at ff_hot.
   * - R16
     - At ff_hot the always-on blocks drew 83 nW from a 1.3 V rail. iref_tune alone took
       31.7 nA, because its VAUX copy ran at 0.9 V of drain and the VBN_MAIN branch stayed on
       with the main clock stopped.
     - blocks cold start at ff_hot
     - iref_tune's copies are cascoded and its VBN_MAIN branch is switched by MAIN_EN, which
       brings it under 0.01 nA in standby at ff_hot. The bank's and the rail detectors' bias
       (about 15 nA each at ff_hot) are still open.
     - ``alwayson`` prints each block's share and ``standby_nw`` (row ``standby_hot``, open).
   * - R17
     - At ss_cold and 1 uW, mean VPD sat 59 mV over the maximum-power point because the main
       clock ran slow in the cold.
     - margin of efficiency
     - The main clock follows the same reference as the aux clock, and the VMAX selector is
       wide enough for the faster main clock at ss_cold.
     - ``efficiency`` prints ``track_mv`` (row ``tracking``): +18 mV at ss_cold, -3 mV at tt,
       +33 mV at ff_hot (schematic, sign-off run of a40921e), which stays open.
   * - R18
     - The cold-start bench took the VH crossing at half of the run's own VAUX peak, so a run
       that reached 0.28 mV could print a start time.
     - false pass
     - The crossing is ABOVE_VH over 0.7 V with VAUX at or above the dim VL, which the bench
       measures at the same corner, and a run without it has no figure.
     - Unit tests in tests/test_coldstart.py, with a waveform that never reaches VH.
   * - R19
     - ramp passed with LD370 stuck, latch passed if the main enable never set before the
       first dip, vlvh_levels measured rising trips for a falling event.
     - false pass
     - ramp runs on the detectors, rail detectors and control alone at every corner and needs
       exactly one WR2 edge while VPD falls from over 0.38 V to under 0.36 V. latch needs the
       enable before the first dip. vlvh_levels reads the falling trips.
     - Rows ``ramp_region_changes``, ``ramp_latch_clears``, ``main_enable_dim`` and
       ``brownout_margin``, and unit tests in tests/test_rails.py.
   * - R20
     - The harvester decks ran at ngspice's default gmin and the trim search at 1e-15 S, so
       the triggers in a harvester run sat up to 40 mV away from the trimmed ones.
     - wrong figures
     - One gmin, 1e-15 S, for every deck, from the sign-off configuration.
     - Every bench.
   * - R21
     - The bench photodiode was up to 5.5e8 kit junction units copied by a current source,
       with a series resistance under 1 uOhm, which stalled the transient at VPD.
     - blocks cold start at ss_cold and CI time
     - One junction with the kit photodiode's saturation currents, emission coefficient,
       temperature law and capacitance at the chosen area.
     - ``photodiode`` compares its I-V with the kit device at every corner (row
       ``photodiode_match``, over at least 20 points above 1 nA, row ``photodiode_points``).
   * - R22
     - The sign-off run took 113 minutes on eight cores.
     - blocks every landing
     - R21, stops at each figure's own end, and the light ramp on the detectors and control
       alone.
     - The CPU minutes of each bench in the README, from the sign-off run.
   * - R23
     - The triggers were half-diode drops set by leakage ratios and moved 0.4 to 1.2 mV/K;
       calibrated at 27 C, LD420 was 55 mV off at 70 C.
     - degrades tracking in the field
     - Each trigger is now an nfet_01v8 input over one nfet_01v8 diode of the same size,
       compared with an nfet_01v8_lvt reference at zero gate-source voltage, so the
       threshold difference and one size ratio set it. Taller stacks, flat at tt, failed at
       ss, 0 C (detector stack failure note). The drift is still about 0.4 to 1.0 mV/K
       (``trim_drift``, extracted bank, in the sign-off run of 3700226: 22.3 mV low at 0 C,
       46.7 mV high at 70 C),
       so this stays open.
     - ``trim_drift`` searches at 27 C and sweeps at 0 and 70 C (row ``trigger_drift``,
       open).
   * - R24
     - A search decision at ss_cold took 317 ms at 2 mV of overdrive, because the comparison
       node carried a W=80 cascode drain.
     - blocks the logic's co-simulation
     - The comparison node carries four 16/0.5 cascode fingers and the mirror's 2/4 output
       fingers (twice as wide, they slowed a decision at ss, 0 C from 37 ms to over 300 ms on
       the schematic, run by hand),
       the reference units carry four times the first design's current, and READY is a
       strobe: held low before each decision, it sets x high and the starved stage's output
       low, so every decision starts from the same side. On the extracted bank a detector
       5 mV over its trigger decides in 16 ms at tt, 27 C and in 0.13 s at ss, 0 C (trim
       bench of signoff/detector_bank.toml in the sign-off run of 3700226), not the 10 ms asked
       for at ss, 0 C, so the search waits 1 s a decision. No regenerative latch is built.
     - The ``trim`` bench of signoff/detector_bank.toml prints ``decision_ms``
       (``calibration_wait`` on the pending list).
   * - R25
     - The trim LSB was 9.6 to 9.9 mV at ff_hot.
     - margin of trigger rows
     - Four multiplicative legs (bits 0 and 2 on the reference, bit 1 on the mirror's
       input side, bit 3 on its output side), with leg counts (15, 2 and 8 reference units,
       13 and 3 input units, 10 and 12 output units) that keep every step of the 15 within
       25 to 36% of the mean on the schematic (run by hand on the sizes of f405284), where
       the first counts left two steps about 60% over it. The extracted bank's LSB is 8.4 mV at tt, 7.6 mV at ss_cold and
       9.7 mV at ff_hot, and the steps 0 to 1, 7 to 8 and 14 to 15 are within 22% of
       the mean (trim bench of signoff/detector_bank.toml, nominal sample, in the sign-off run
       of 3700226). The corner spread of the two-device stacks, up to about 60 mV either side
       of tt, needs that LSB to stay inside 16 codes, so the 7 mV goal is not met.
     - ``trim`` prints ``lsb_mv``, ``step_spread_pct`` and the untrimmed error
       (``detector_trim_step`` on the pending list).
   * - R26
     - 354 devices and 7,089 um2 of gate, single-finger W=200 devices, widths no array can
       draw, no reason beside any device.
     - blocks the drawn bank
     - 261 devices after merging (LVS in the sign-off run of 3700226), every one built from unit fingers (W the finger, m the
       count) with its reason beside it; each cascode has four fingers as wide as two
       reference units. The drawn bank measures 48,137 um2 (sign-off run of 3700226).
     - ``signoff run signoff/detector_bank.toml``: DRC in KLayout and Magic, LVS, and the
       trigger row on the extracted bank.
   * - R27
     - The leaf schematics were grids of unwired instances joined by labels.
     - review and hand-over
     - detector_bank, detector_channel, code_latch and cal_divider are drawn with wires
       inside each stage and labels only between stages, by xschem/draw/gen.py from the
       sizes in xschem/draw/sizes.spice. The other leaves are not redrawn yet.
     - Read at review.
   * - R28
     - control used pfet_01v8_hvt at W=0.42 L=8, a bin with a negative Pclm at ss.
     - model validity
     - L=6.
     - A run at ss with the model check on (recorded in doc/failures/control-hvt-bin.md).
   * - R29
     - A 3600 s wall-clock limit inside the benches lost figures on a shared machine.
     - flaky CI
     - No time limit inside a bench; a run ends at its stop conditions or its stop time.
     - Unit tests of hiplux/ngspice.py.
   * - R30
     - At tt and 1 uW VPD swung 60 mV about its mean, and LD420 read high through the whole
       run because the ripple's peaks reached its trigger.
     - degrades tracking
     - Open: VPD ripple within 40 mV, and detectors that read the mean (a filter at their
       input or a reading at a fixed clock phase), are not built; both stand on the pending
       list.
     - ``efficiency`` prints the ripple (row ``vpd_ripple``) and each WR output's share of
       the window.
   * - R31
     - The detectors came up high with VAUX and released 10 to 20 ms later, so every
       efficiency window ran in WR5.
     - blocks the tracking technique
     - A READY input holds each detector's comparison node at VAUX (outputs low) until the
       main enable is set. At tt, VPD 0.39 V, LD370 then reads high 1.7 ms after READY
       (the bank alone in a development deck under ``signoff sim``, schematic, recorded in
       the detector power-up failure note).
     - ``efficiency`` prints each WR output's share and the region against mean VPD (row
       ``region_match``), and ``ramp``.
   * - R43
     - At 1 uW a photodiode whose maximum-power point lies at 0.28 V (tt) or 0.35 V (ss_cold)
       rests near open circuit, because the main clock follows VPD alone.
     - blocks efficiency
     - Open, three attempts in the failure note.
     - ``make crossing-inside``
