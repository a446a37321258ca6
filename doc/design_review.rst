ORTAB design review
===================

The plan was reviewed before any design work (R1 to R12), and a second reading of the plan and
the specification added S1 and S2. A review of the first cut, with the nominal die run at
crossings of the ranges, added V1 to V6. L1 to L3 record the calibration logic's own checks of
R2 and R9 and its planted fault, M1 to M3 the model's, and G1 and G2 the drawn core's. H0 to H3
record what kept CI from landing on a small or busy machine and the crossings that gave no figure.
P1 to P3 record the supply rejection and the behaviour of ``ready`` when the reference is lost,
which benches that the project did not have yet found weak; the drawn core's rows, called P1 and
P2 before, are G1 and G2.
Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it, with the figure that run gave. Unless a row
says otherwise, figures are on the schematic, from the runs of ``signoff sim`` named in the row
(one bench at one corner) or from the CI run of ``signoff run signoff/ortab.toml`` recorded in
the README. Rows still open are on the pending list, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it gave
   * - R1
     - A hold capacitor on ``vg`` in CAL leaves ``vg`` undefined in a DC operating point, so
       every DC replay row measures an undefined circuit.
     - blocker
     - The keeper, a second first stage on ``na`` and ``nb``, drives ``s2in`` in CAL, so the
       reference loop keeps running through the second stage while the main first stage, its
       inputs shorted, feeds the slicer. No hold capacitor and no series switch on ``vg``.
     - ``cal`` prints ``vg`` in RUN and in each decision: 0.68999 V and 0.68941 V at tt,
       0.53326 V and 0.53276 V at ss_cold (nominal die). ``stab`` ``pm_cal_deg`` at every corner
       (97.9 deg at ss_cold). ``benches/agreement.py`` after ``signoff run``: the 5 seeds of
       ``whole`` at tt land on the DC replay's codes (see the README for the count of the CI run).
   * - R2
     - After a trial of the other sign ``ld2`` sits at a rail and an LSB/2 input recovers too
       slowly, so a die 8.5 LSB below mid-code loses bit 4.
     - major
     - An equaliser shorts ``ld1`` and ``ld2`` in the first cycle of every bit (``eq``), 4 cycles
       a bit.
     - ``caltran`` steps the code from -8.5 to +7.5 LSB and to +LSB/2 and -LSB/2 about the DC
       threshold, and the rows ``caltran_decisions``, ``caltran_decision_time`` and
       ``caltran_s2in_ld1`` judge it at tt, ss_cold and ff_hot (``benches/caltran.py``). In
       ``signoff run -j 2 signoff/ortab.toml`` on the packed core (commit 3cd2fac): no wrong
       decision at any corner; the latest decision came 1.59 us (tt), 1.21 us (ss_cold) and
       0.65 us (ff_hot) after the equaliser let go, of a 2 us window. Seed 3 at tt has a raw
       offset of -1.09 mV, 9 codes below mid-code, and ``whole`` lands on the replay's code 23.
       The logic's side is row L1.
   * - R3
     - R2/R1 from 0.8/(dΔV/dT) leaves out the slope that the PTAT bias adds to D1, about
       317 ppm/C at the default tap.
     - major
     - Ratio from the characterised figures with the full formula (2.78 at tt); 32 taps of R2,
       default code 16 at 2.80.
     - ``tests/test_dtmost_extract.py`` gives 3.52 for 180 mV, -0.8 mV/K and 60 mV. ``tc`` at the
       default code: 49.6 ppm/C at ss_cold; the README gives every corner.
   * - R4
     - A small V_D2 at 85 C lets the (1 - exp(-V/VT)) term cut ΔV, so Vref droops hot.
     - major
     - Unit, N and density chosen from the characterised window (doc/dtmost.md): V_D2 is 10.9 mV
       above 4 VT at ff and 85 C. D1 at ss and -20 C sits 37 mV above the window's top, and no
       single unit meets both conditions, so that half stays open.
     - ``make char`` reports the window. ``tc`` at ss_cold and ff_hot meets 200 ppm/C. The ss
       half is on the pending list (``dtmost_window_ss_cold``).
   * - R5
     - A cascoded tail needs 1.10 V at ss_cold, above the 1.08 V supply.
     - major
     - Uncascoded long-L PMOS tail.
     - ``line`` at ss_cold: ``vdd_min_v`` 0.83 V; saturation margins at 1.08 V of 99 mV (branch
       source), 218 mV (cascode) and 161 mV (tail).
   * - R6
     - The Miller zero caps the gain margin near 4 to 5.5 dB with the 10 pF.
     - major
     - Nulling rppd of 21 kOhm, above 1/gm2 at every corner, in series with 7.3 pF.
     - ``stab`` at ss_cold: 98.1 deg and 16.9 dB with 10 pF, 90.1 deg and 19.0 dB without it.
       The README gives every corner.
   * - R7
     - A start-up of 64 to 100 us passes a 100 us row but still pulls ``vg`` during CAL.
     - minor
     - Start-up row of 40 us from the end of 1 us and 1 ms ramps.
     - ``startup`` at every corner and both ramps: 4.28 us at ss_cold after a 1 us ramp. From
       0 V the core also started with the start-up's sink or pull-down disabled (tt, ss_cold), so
       a ramp alone does not show that the start-up works. The project's row ``wake`` starts from
       the zero-current state instead (``vg`` held at ``vdd`` by the operating point, then let
       go): 14.1 us at tt. The planted fault ``startup_pulldown_inverted.patch`` (pull-down gate
       on the wrong phase) leaves the core dead there and fails ``wake_end`` (82.7 % at tt, in a
       trial run of the fault). In CI it is aimed at ``model_agreement_tt`` instead (H1): the
       pull-down also loads ``vg`` while the core runs and moves Vref off the model by 70.0 mV at
       tt, while at ff_hot it leaves ``wake`` no running state to start from.
   * - R8
     - Branch errors reach ``vref`` through about 82 kOhm, and the noise budget left out D1/D2
       shot noise, R1 and the sources.
     - minor
     - Budgets redone; input pair 40u/4u and sources 24u/6u for flicker noise (doc/failures.md).
     - ``noise`` at every corner: 70.8 uVrms at ss_cold. ``cal`` vref_sigma_cal 1.76 mV at tt.
       Per-device contributions are not printed: ngspice's integrated entries for the OSDI
       devices do not add up to the total (pending, ``noise_contributions``).
   * - R9
     - A set, sample, keep-or-clear search ends below the offset, a half-LSB bias.
     - minor
     - Half-LSB unit in the DAC, on in RUN only.
     - ``cal`` offset_residual_mv: worst of 30 samples under 1 LSB (README). The logic bench at
       k LSB + 0.1, 0.5 and 0.9 LSB is row L2.
   * - R10
     - Kit devices draw their mismatch in instance order, so a different wrapper order makes
       seed k a different die in ``cal`` and ``whole``.
     - major
     - One wrapper ``ortab_ip`` instantiated first in every bench; both benches print
       ``offset_raw_mv`` at code 100000.
     - ``benches/agreement.py`` after ``signoff run``, in ``make check``: it fails unless the
       fingerprints of seeds 1 to 5 are equal in both benches.
   * - R11
     - The equaliser presets ``ld2`` to ``ld1`` while the slicer's threshold is ``s2in``, so the
       transient decides away from the DC replay.
     - minor
     - Second-stage NMOS at the loads' current density.
     - ``cal`` and ``caltran`` print ``s2in`` - ``ld1``: 1.87 mV (tt), 5.05 mV (ss_cold),
       2.23 mV (ff_hot), under 10 mV. At ff_hot the sample edge saw ``ld1``, ``s2in``, ``ld2`` of
       304.9, 307.1, 310.0 mV at the code below the threshold and 305.0, 307.1, 300.2 mV at the
       code above it.
   * - R12
     - The slicer reads the first stage's output ``ld2``, not the op-amp output.
     - record
     - Kept: in CAL ``vg`` belongs to the keeper loop, and the first stage, which holds the trim
       DAC, is the amplifier under calibration.
     - None; this row is the record.
   * - L1
     - R2 on the logic's side: an equaliser pulse or a decision edge one cycle out, or a bit kept
       from the wrong edge, loses a bit that the analog search would have found.
     - major
     - None needed. ``eq`` is high in the first cycle of every bit and each trial bit is kept or
       cleared on its 4th edge, as the README's sequence gives.
     - Row ``logic_bench`` (``benches/ortab_cal_tb.sv``, the logic with ``model/ortab_model.sv`` in
       Icarus at 27 C, 1.2 V): every edge of every search is checked against the sequence (``cal``
       and ``sl_en`` over 6 bits of 4 cycles, ``eq`` in each bit's first cycle, the bit kept from
       the slicer's decision before its 4th edge, the next one set), over 218 offsets across the
       range and past both ends, with ``ready`` on the 122nd edge after the release (2 of the
       reset synchroniser, then 64, 6 x 4 and 32), the gated clock still after ``ready``, a reset
       in WAIT, CAL, SETTLE and READY that restarts the search, and a clock stopped for 1 ms at
       the release and within CAL, low and high, that never raises ``ready``. 0 failures in 226
       cases. The model is static, so ``ld2``'s recovery stays with ``caltran``.
   * - L2
     - R9 on the logic's side: the search must end on the code whose RUN error is smallest once
       the half-LSB unit is on, not one code off.
     - minor
     - None needed.
     - Row ``logic_bench``: offsets at the first decision's threshold plus (k + 0.1), (k + 0.5) and
       (k + 0.9) LSB of the model's step (0.1321 mV at tt), both signs, k from 0 to 35, and 100 LSB
       out. Every code equals the ideal one (smallest RUN ``error_mv`` of the 64 codes on a second
       model instance), every residual inside the range is under one LSB (worst -0.0528 mV, -0.40
       LSB), and outside it the code is pinned at 0 or 63. The model's step is linear (M2), so DNL
       is not exercised. ``make records`` (doc/records.md): 1000 dies at each of CI's corners, every
       code the ideal one.
   * - L3
     - A logic fault that keeps the inverted decision must not pass.
     - record
     - Planted fault ``tests/faults/logic_kept_bit_inverted.patch`` (the kept bit taken from
       ``~cmp``).
     - ``fails = "spec:logic_bench"``: 652 failures (226 codes off the ideal one, 226 wrong
       decisions, 200 residuals over one LSB). The ``faults`` check caught it in 10 s, run with
       this fault alone in a copy of the project.
   * - S1
     - A core that never starts leaves Vref near 0 V, and rows that compare Vref with its own
       final value read short settling times, so a dead reference could pass.
     - major
     - ``startup`` and ``whole`` take the final value from the running-state DC solution of the
       same die and trim code, which must carry the running current, and fail unless Vref ends
       within 1% of it.
     - The project's rows ``startup_end`` and ``whole_end`` (under 1 %) at every corner in CI;
       ``t_start_us`` and ``t_settle_us`` are printed only when Vref reached the running state.
       ss_cold gave 0.48 V against the running state's 0.47999 V. The rows ``wake`` and
       ``wake_end`` start from the dead state itself (R7).
   * - S2
     - A power-on reset that trips at 0.8 V of a 1 ms ramp lets CAL run at 0.87 to 0.90 V, and
       the frozen code can be wrong.
     - major
     - ``rst_n`` must be released only after both ``vdd`` and ``vddd`` are within 1.08 to 1.32 V
       (README, ports).
     - ``signoff sim signoff/ortab.toml cal --corner ss_cold --at vdd=0.88,1.08`` (30 samples
       each): the search at 0.88 V ended one code lower in 11 of 30 samples, and the Vref sigma
       during it was 9.5 mV against 1.7 mV at 1.08 V. The ss_cold corners of ``function`` run CAL
       at 1.08 V, the lowest supply the rule allows.
   * - V1
     - The trim unit was a fixed fraction of the PTAT core current, so its input-referred step grew
       about as T while the pair's ΔVt does not. Seed 21 at tt (code 20) gave 99.5 ppm/C against
       64.1 ppm/C for the nominal die, and 0.443 mV of input error over -20 to 85 C with its code
       held.
     - major
     - The unit now comes from ``ortab_trimref``: V_D1 over R_Y (an OTA on ``na`` and a follower
       onto 280 kOhm of rppd) plus a PTAT share from ``vbn``, summed and copied 1/21 into the unit
       diode, so that the unit times R1 holds over temperature. The PTAT share was fitted on the
       landed core for a flat step at tt. T1 to T5 give the details; the unit was cascoded for T1.
     - Project rows ``tc_samples`` (at most 200 ppm/C) and ``held_offset`` (stretch, 1 mV) on 30
       seeds at tt. Before: worst 99.5 ppm/C (seed 21), nominal 64.1, held error 0.443 mV. After:
       worst 71.9 ppm/C (seed 16), nominal 65.2, so 6.8 ppm/C apart; seed 21 68.8 ppm/C; held
       error 0.151 mV (seed 29). ``trimref`` step at -20, 27 and 85 C: 123.4, 122.2, 123.4 uV at
       tt.
   * - V2
     - ngspice turns an operating point that iteration and source stepping cannot find into a
       transient from zero (optran) and reports no error, so a DC replay can print a false residual
       or sigma.
     - major
     - First the fallback was switched off (``optran 1 0 1 0 10u 0``), so that such a point was an
       ngspice error. With the core drawn, source stepping from zero failed at random points of a
       replay (the code-63 point of the trim range at ff_hot, one CAL decision at ss_cold, the
       code-0 point on two of 30 ss_cold dies), so the runs were void. Now the fallback stays as
       a power-up of 200 us (``optran 1 0 1 100n 200u 0``), and every DC bench repeats each of its
       operating points with a fallback of 400 us and prints the largest change of ``na``,
       ``nb``, ``ld2`` and ``vref`` as ``op_drift_uv``. A point found by iteration or source
       stepping repeats to ngspice's own tolerance, a fallback only if it had settled. The rows
       ``op_drift_*`` hold it to 20 uV; the command benches refuse a fallback that the deck did
       not check or that moved more (``benches/rundeck.py``). ``cal`` reaches the code ends of
       the trim range by a transient from code 32 and reads each level once it has settled, and
       ``tc`` sweeps out from 27 C.
     - ``tests/test_opfallback.py``: canned logs with an unchecked, a checked and an unsettled
       fallback, the worst drift in either order, garbled and missing logs;
       ``tests/cases/op_fallback.sp``, which falls back (0.797302 V against 0.797406 V) and fails
       unchecked; ``op_fallback_checked.sp``, whose checked fallback lands within 2 uV of the
       solution, and ``op_fallback_slow.sp``, whose fallback has not settled and fails. Before
       the first change, ``cal`` at ff_hot with vdd 1.08 V took the code-63 point from the
       fallback on all 30 seeds (``trim_half_range_mv`` 5.43 mV on seed 1). On the drawn core,
       ``signoff sim`` of every DC bench at ss_cold and ff_hot (nominal die) gave ``op_drift_uv``
       of 1.3 to 8.1 uV, with four checked fallbacks in ``cal`` at ss_cold.
   * - T1
     - With the unit diode kept at 0.5u/30u, ``vu`` falls to 74 mV (2.4 VT) at ff and 85 C, where
       the sinks carry 17 % more than the diode, so the step still grows about 13 % hot at ff.
     - major
     - Fixed. Every sink has a thick-oxide cascode (sg13_hv_nmos, 0.5u/0.5u a unit) with its
       gate on ``vc``, and a diode-connected copy of it sits between ``xmp2`` and the diode stack,
       so each stack sees ``vu`` as its Vds. The PTAT share was refitted from 0.6u/4u to 0.9u/4u,
       because it had also taken up the diode error at tt. Lower-W/L units (0.2u/96u) had held
       the span but broke the CAL transient at ss_cold, and 0.5u/2u cascodes lost source stepping
       there (doc/failures.md).
     - ``trimref`` step at -20, 27 and 85 C: ff_hot 128.5, 128.7, 127.9 uV (0.63 %, was 9.8 %);
       tt 131.7, 132.4, 131.6 uV (0.57 %, was 1.2 %); ss_cold 134.0, 135.2, 135.0 uV (0.89 %,
       was 3.0 %). ``caltran`` at ss_cold (``pytest tests/test_caltran.py -k ss_cold``) passes
       with no wrong decision. ``cal`` on the nominal die: ``trim_half_range_mv`` 4.14, 4.13 and
       4.01 at tt, ss_cold and ff_hot, against 2.2 mV for 4 sigma of 0.55 mV.
   * - T2
     - The plan's a = 3.3 R1/R_Y came from a V_D1 slope of -0.66 mV/K; the landed core gives
       -0.55 mV/K, so V_BG rose 2.5 % over the range.
     - record
     - a fitted on the landed circuit with the step itself as the target: ``xmpt`` 0.9u/4u on the
       1 uA ``vbn`` leg (0.6u/4u before the unit was cascoded for T1). The fit also takes up
       R_Y's own TC (rppd at 170 ppm/K against about 7 ppm/K for R1 with its heads) and the drop
       across the limit.
     - ``trimref`` prints ``step_span_pct``: 0.57 % at tt (131.7 and 131.6 uV at -20 and 85 C).
   * - T3
     - In CAL the keeper's offset moves the core current, and only the PTAT share of the unit
       follows it, so a correction found in CAL is off in RUN by about 0.6 of the current change.
     - minor
     - Carried in the residual budget; no change. The DC replay sees it.
     - ``cal`` at tt, 30 seeds: worst residual 0.091 mV (0.109 mV before the revision).
   * - T4
     - The unit no longer scales with the core current, so a code at a range end gives the core a
       second, unstable operating point near 4 % of its current; at zero core current a wide
       follower still leaked 0.26 uA into R_Y at ff 85 C.
     - minor
     - An NMOS on ``vbn`` (6u/4u, three times the ``vbn`` diode) in series with R_Y limits the
       CTAT share to a PTAT ceiling: at 17 mV across it the unit is unchanged at tt, and below a
       third of the core current the whole unit scales with the core. At zero core current the
       limit is off, so the DAC carries no current. Start-up and wake take the held code from the
       run's parameter ``trim``.
     - Before the limit, the code-63 operating point at tt and -20 C did not converge (source
       stepping stalled at 0.79 V of supply); with it, it does. ``signoff sim`` of ``wake`` and
       ``startup`` at ss_cold and ff_hot with ``--at trim=0,63``: every run reaches the running
       state. ``wake`` gives 19.6 and 16.2 us at ss_cold and 12.5 and 12.3 us at ff_hot (code
       32: 17.8 and 12.2 us). ``startup`` after a 1 us ramp gives 12.9 and 13.7 us at ss_cold and
       2.5 and 6.0 us at ff_hot (code 32: 4.4 and 3.9 us). Supply current at the start of
       ``wake``: 0.24 uA at ff_hot, as at code 32, so the DAC adds nothing in the zero-current
       state. ``release`` (vg held by a bench source, swept from the running state to vdd) lets the
       pull-down go at 22.9 % of the running core current at tt, 25.9 % at ss_cold and 17.6 % at
       ff_hot, so the 4 % point lies inside the pull-down's reach (row ``start_release``, 10 %).
   * - T5
     - The follower's size sets the OTA's headroom, and the plan gave none.
     - record
     - Follower 40u/1u; OTA output device and follower print their margins.
     - ``trimref`` at ss_cold: OTA output-side VSD 124 mV, follower VDS 289 mV, R_Y's top 4.3 mV
       under ``na``. Loop of the OTA and follower (project rows): 74.2, 72.7 and 71.4 deg, gain
       margin 35.9 to 37.6 dB, at ss_cold, tt and ff_hot.
   * - V3
     - ``line`` printed ``vdd_min_v`` = 0.80 V at tt and ff_hot, the first point of its sweep, with
       ``vddd`` and the tied-high pins held at the corner's value; the branch-A cascode kept about
       50 mV over Vdsat at ss, 85 C, 1.08 V (11.7 mV with fast resistors).
     - minor
     - ``line`` holds 1.20 V, then ramps ``vdd``, ``vddd`` and every tied-high pin to 0.50 V at
       50 V/s and prints an error and no figure if Vref never leaves 1 mV. At ss, 85 C, fast
       resistors the branch top sits at 0.535 V, so the sources' Vdsat had to fall: sources 36u/6u
       (W/L 6), cascodes 64u/0.5u, and a vcp leg of an rppd drop and a wide PMOS diode, sunk by
       the PTAT vbn copy and by long NMOS with their gates at ``vdd``, whose current falls with
       temperature (doc/failures.md). Cc went to 7.7 pF to hold the gain margin.
     - ``line``: ``vdd_min_v`` 0.735 V (tt), 0.814 V (ss_cold), 0.733 V (ff_hot), 0.831 V worst
       crossing (ss, -20 C, fast passives). ``benches/margins.sp`` (schematic only, in
       ``make crossings``): least margin 104.5 mV (source, ss, -20 C, fast passives), tail
       157.7 mV, over the 19 corners of doc/crossings.md.
   * - V4
     - Noise 81.6 of 100 uVrms at ff_hot and more at slow and hot crossings: the least margin of
       any row.
     - minor
     - Input pair 60u/6u (same W/L, so gm and the trim step stay). The rest is recorded, not
       made: at 1.08 V and 85 C the worst crossing is 83.6 uVrms, and 80 uVrms there needs a
       4.5 uA tail and, for the gain margin, an 84u x 84u MIM, over 10 % of the core's area
       (doc/failures.md). At 1 kHz D1 gives 29 %, the sources 32 %, the pair 18 % and the loads
       16 % of the noise power (per-device densities at one frequency, which add up).
     - ``noise``: 74.3 (tt), 69.3 (ss_cold), 79.5 (ff_hot) uVrms; 83.6 uVrms at ss, 85 C, slow
       passives, 1.08 V (doc/crossings.md). ``stab`` gain margin 12.6 dB or more everywhere.
   * - V5
     - The loop has 33 dB of gain at DC where the plan counted 60 dB or more, because the second
       stage's load follows ``vg``; on the nominal die it costs 38 uV at the input over -20 to
       85 C and 24 uV over the supply.
     - record
     - Kept: the tracking load holds ``s2in`` at ``ld1`` for the slicer, and a diagnostic with a
       load bias that does not follow ``vg`` raised the line sensitivity to 1.63 mV/V.
     - ``stab`` prints ``dc_gain_db`` from the Tian probe data (``benches/loopgain.py``, with a
       known-answer test): 33.6 dB (tt), 35.0 dB (ss_cold), 30.4 dB (ff_hot), 30.4 to 35.0 dB at
       the crossings.
   * - V6
     - ``vref`` is an R2 tap through the multiplexer, 60 to 90 kOhm at 100 Hz, so 10 nA of load
       moves Vref by 0.6 to 0.9 mV, and nothing said so.
     - minor
     - A user buffers ``vref``; the datasheet gives Zout and the largest DC load.
     - ``zout`` (AC current into ``vref`` of the calibrated die, and a DC current swept both
       ways): 66.3 kOhm and 15.1 nA (tt), 89.6 kOhm and 11.1 nA (ss_cold), 59.8 kOhm and
       16.7 nA (ff_hot); 59.8 to 89.6 kOhm and 11.1 nA at worst over the crossings.
   * - M1
     - The real-number model needs the DTMOST's ideality over the core's whole current range. Taken
       as one secant above the reference current (5 and 6.25 uA), it left the model 0.92 mV low at
       -20 C, where the core runs at 4.25 uA.
     - minor
     - The model bench feeds three extracted cores (4, 5 and 6.25 uA, sources off) and fits the
       ideality and its curvature against ln I for D1 and for D2. The model solves
       I R1 = delta-V(I) + error, so the op-amp's input error reaches Vref with the gain
       (R2 + r_D1) / (R1 - r_D1 + r_D2), 3.6 at the default tap rather than the 4.6 that
       (R2 + r_D) / R1 suggests. With a raw offset sigma of 0.57 mV it accounts for the 2.1 mV of
       Vref sigma before calibration.
     - ``model`` (``signoff sim signoff/ortab.toml model``): ``vref_err_mv`` 0.47 (tt), 0.56
       (ss_cold), 0.39 (ff_hot), 1.06 at tt with the secant. ``offset_gain`` from codes 24 and
       40: 3.64, 3.62 and 3.66. ``tests/test_model.py`` checks the gain against the hand formula.
   * - M2
     - The trim step is fitted between codes 24 and 40; at the code ends the DAC's error departs
       from that straight line by up to 0.17 mV, which is now the largest part of the model's
       error on Vref.
     - record
     - Kept linear: the logic's search uses the codes near its answer, and 0.17 mV is under a
       quarter of the 2 mV agreement once multiplied by the offset gain.
     - ``model`` prints ``error_err_mv``: 0.14 (tt), 0.17 (ss_cold), 0.11 (ff_hot), worst at
       code 0 or 63.
   * - M3
     - A slip in the PTAT tap decoder (its code bits wired in reverse order) selects tap 1
       instead of 16 at the default code, and no transistor row at a single PTAT code names the
       cause.
     - record
     - Planted as ``tests/faults/ptatsel_bits_reversed.patch``. The model's tap equation and
       the whole IP then disagree by the 15 units of I R between the taps.
     - The ``[[fault]]`` entry expects ``model_agreement_tt``, the model row at tt, to fail. ``model`` at tt on a copy
       with the patch applied: ``vref_err_mv`` 45.8 (0.47 without it).

   * - G1
     - Layout: the n-well of the DTMOST array tied to vdd, as n-wells usually are, instead of vss,
       so that gate, drain and well of each DTMOST no longer share one node.
     - major
     - The well ring of the array is tied to vss in ``layout/ortab_core.py``; the planted fault
       ``tests/faults/dtmost_well_at_vdd.patch`` makes the slip in a copy.
     - ``signoff run signoff/ortab_core.toml`` in the CI run of commit ef11bcc: the fault is caught
       by LVS (faults 1 of 1).
   * - G2
     - Layout: the dummy resistors at the ends of the R1/R2 array shorted but tied to nothing, so
       their nets float at DC; the core's operating point then came only from ngspice's transient
       fallback, which was no equilibrium (a loop gain of 2.4 at 180 deg at ff_hot).
     - major
     - The dummies are tied to vss (doc/failures.md).
     - ``corestab`` in ``signoff/ortab_core.toml``: phase margin 94.9 to 97.0 deg and
       ``op_drift_uv`` 0.8 to 11.5 uV at the three corners, CI run of commit ef11bcc.
   * - H0
     - ``benches/rundeck.py`` stopped ngspice after 20 minutes of wall time (40 for ``whole``). A
       clean clone of commit bf7f06f run beside other work (load near 13 on 8 cores) saw the
       transient of ``wake`` pass 20 minutes at every corner, so ``wake`` and ``wake_end`` gave no
       value, the start-up fault was refused as catching nothing, and CI ended SIGNOFF FAIL.
     - blocker
     - No bench or test sets a limit in seconds. A bench's ``minutes`` in ``signoff/ortab.toml`` is
       the sign-off's own time-out, and a deck that must stop a run stops it by count (ngspice's
       step and iteration limits, the fixed length of each transient fallback).
     - ``grep`` of ``benches/`` and ``tests/`` for a time-out on ngspice finds none. ``.ci/run``
       on a clean clone of commit a6c854c with an empty HOME, beside ``make crossings`` at -j 3
       (load near 11 on 8 cores): SIGNOFF PASS for both configurations in 26.6 minutes, ``wake``
       14.54 us (tt), 18.62 us (ss_cold) and 12.16 us (ff_hot), every fault caught.
   * - H1
     - CI's cost: the landing CI took about 227 CPU-minutes, so a machine with 2 cores needs
       114 minutes or more against CI's limit of 120. ``whole`` took 16 CPU-minutes a run on
       the extracted core and runs 8 times; the swapped-MSB fault reran the 30 samples of
       ``cal``; pytest repeated ``caltran`` at three corners and ``logic_cosim`` at tt.
     - major
     - The DTMOST units and the input pair are drawn in 10 um fingers at the same W and L, so
       the extracted core holds 140 MOS instead of 224 (``signoff/ortab_core.toml`` passes with
       its layout fault caught). ``whole`` solves its transient with KLU and stops at 170 us,
       34 us after ready; ``wake`` steps at 6 ns instead of 3 and ``startup`` at a ten-thousandth
       of its run instead of a twenty-thousandth (doc/failures.md). ``caltran`` and
       ``logic_cosim`` are judged by rows of ``signoff/ortab.toml``, and pytest checks only the
       caltran judge, on logs of known answer. The swapped-MSB fault is aimed at
       ``model_agreement_tt``, the model row at tt alone (a fault reruns its row at every corner
       that the row names): on the packed core the one-sided trim range it leaves still lands
       every one of the 30 samples of ``cal`` within 1 mV (worst 0.956 mV, sample 24), while
       ``model`` gives 48.8 mV at tt with it. The trim-range figure takes the size of each side
       and not its direction, which is why it missed the swap; it is left so. The inverted
       start-up pull-down and the PTAT decoder fault are aimed at ``model_agreement_tt`` too; at
       ff_hot the start-up fault leaves ``wake`` no running state to start from, so ``wake_end``
       gave no value there.
     - ``.ci/run`` on a clean clone of commit bd18bac with an empty HOME, the machine otherwise
       nearly idle: SIGNOFF PASS for both configurations, 16.1 minutes of wall time on 8 cores and
       98.9 CPU-minutes (about 55 minutes on 2 cores), against 146.6 for ``signoff run -j 2
       signoff/ortab.toml`` alone on commit 3cd2fac and 129.9 for the whole of CI on commit
       a6c854c, whose faults still reran ``model`` at three corners. Its table: ``whole`` 22.4
       CPU-minutes in 8 runs (3.0 for the longest), ``cal`` 18.0 and ``tc`` 14.9 in 33 runs each,
       ``wake`` 6.4, ``startup`` 6.4, each planted fault 0.8 or less. Every figure as in the run
       of a6c854c; against the README's run of commit ef11bcc the packed core moves Vref at tt
       from 0.44885 to 0.45013 V and the mismatch rows with it (calibrated sigma 1.3746 to
       1.213 mV, worst residual 0.10775 to 0.09578 mV), and tc at ff_hot from 85.48 to 90.66
       ppm/C; PM, GM, ready and the settling time are unchanged. ``whole`` alone at tt
       (``signoff sim``): 6.87 CPU-minutes with the stop at 200 us, 6.03 at 170 us, 2.96 with KLU,
       code 31, Vref 0.45013 V, residual 0.05981 mV and ready at 136 us in each; KLU at ss_cold
       and ff_hot and on the five samples gave the same figures. ``wake`` at 6 ns: 14.54, 18.62
       and 12.16 us against 14.56, 18.61 and 12.11 at 3 ns; ``startup`` at the coarser step:
       3.590 us (tt) and 3.901 us (ff_hot) against 3.588 and 3.902.
   * - H2
     - At sf, -20 C, 1.08 V with fast passives the first operating point of every DC bench failed
       source stepping and its 200 us fallback stopped with "timestep too small", so noise, tc,
       line, headroom, cal and zout gave no figure there, and the crossings page, which read
       values.csv alone, left those rows blank at all 19 crossings. At ff, -20 C, 1.32 V with fast
       passives ``wake`` refused its own start (1.31 uA of supply against 5 % of 23.7 uA running),
       and ``op_drift_cal`` judged the nominal die alone.
     - major
     - Every point of the calibration replay and of the DC benches after it is the end of a
       temperature sweep from the running state at 27 C to the corner's temperature in ten steps,
       checked against the same sweep in twenty steps at reltol 1e-4 (``op_drift_uv``);
       ``noise`` and ``zout`` check the operating point that their analysis finds afresh against
       the sweep's end (doc/failures.md). ``wake`` judges its start by the core's current, the
       drop across R2, against its running value. ``op_drift_cal_samples`` and
       ``op_drift_tc_samples`` judge every sample. ``crossings/report.py`` gives each row's figure
       at every crossing from signoff's values or the run's own log and names the crossings
       without one; the crossings gain ff at -20 C and 1.32 V with fast passives.
     - ``signoff sim crossings/ortab_crossings.toml BENCH --corner sf_cold_rbcs`` on the drawn
       core: noise 66.57 uVrms, tc 85.88 ppm/C, line 0.254 mV/V, lowest supply 0.726 V, residual
       0.036 mV, Zout 65.82 kOhm, largest load 15.18 nA, ``op_drift_uv`` 2.98 uV in each; before,
       ``noise`` stopped with "timestep too small". At tt (``signoff/ortab.toml``) every figure as
       before (noise 74.405 uVrms, tc 65.036 ppm/C, residual 0.059478 mV, Zout 66.32 kOhm, line
       0.2143 then 0.2125 mV/V), ``op_drift_uv`` 8.68 then 1.33 uV. ``wake`` at
       ff_cold_rbcs_1v32: 10.46 us, the core at 0.26 % of its running current at the start.
       ``cal`` with 30 samples at ss_cold: 29 converge (worst residual 0.102 mV, calibrated Vref
       sigma 1.36 mV, ``op_drift_uv`` 3.8 uV at most); sample 24 still stopped at the 27 C start
       of one decision. These runs were on the core before its fingers were packed (H1). ``make
       crossings`` on commit 9d98d59, the packed core (doc/crossings.md, 110 minutes at -j 3,
       SIGNOFF PASS): every row has a figure at all 20 crossings and is met; sf_cold_rbcs gives
       noise 66.78 uVrms, tc 90.84 ppm/C, line 0.258 mV/V, lowest supply 0.727 V, residual
       0.036 mV, Zout 66.01 kOhm; ff_cold_rbcs_1v32 gives wake 10.48 us; all 30 samples of
       ``cal`` converge at ss_cold (worst residual 0.099 mV) and at ff_hot (0.095 mV), and
       ``op_drift_uv`` is 7.0 uV at most over the samples and 12.9 uV over the corners.
       ``crossing_sf_cold_rbcs`` and ``crossing_cal_ss_cold`` have left the pending list. Its
       ``wake`` and ``startup`` runs used that commit's finer time steps; the coarser steps of H1
       were run at CI's three corners only.
       ``tests/test_crossings_report.py``; ``core_share_pct`` in ``tests/test_measure.py``.
   * - H3
     - The crossings page counted cal sample 15 at ss_cold, whose replay lost its operating point,
       as converged: residual 2.043 mV.
     - minor
     - ``crossings/report.py`` counts a sample whose log holds an ngspice error as failed.
     - ``tests/test_crossings_report.py``.
   * - P1
     - Supply rejection: on the drawn core of commit 8d952e8 (``psrr``, a ripple on vdd, vddd and the
       pins tied high, calibrated die, 10 pF) Vref rejected vdd by 44.7 dB at 1 kHz and 6.7 dB at
       100 kHz at tt, against 60 dB asked of a bandgap on a sister process; a 0.12 V step of vdd in
       1 us moved Vref by about 60 mV. The second stage (NMOS xm6 with a current-source load) and its
       Miller capacitor tied vg to vss above the loop's bandwidth, while the PMOS sources need vg to
       follow vdd; at ff_hot the gate current of the 31 on switches of the PTAT select, whose gates
       sit at vdd, moved Vref by 1.9 mV/V into the R chain.
     - major
     - The second stage's load is a PMOS diode, a copy of the sources, with a cascode on xm6 biased
       from the first stage's tail node; the compensation capacitor goes from s2in to vss with a
       10 kOhm zero resistor; the cascode bias leg runs on the vbn copy through rhigh, without the
       sink whose gates sat at vdd; the tail carries 4 uA for the noise; the PTAT select is a
       one-hot decoder on two levels of NMOS switches, five of them on (doc/failures.md).
       Project rows ``psrr_1k`` (at least 60 dB), ``psrr_100k`` (at least 20 dB), the supply step
       rows of ``whole``, and ``phase_margin_60``, ``gain_margin_12``, ``phase_margin_cal_60`` and
       ``noise_80`` beside the locked margins and noise.
     - CI run of commit 5325b60 (``.ci/run`` on a clean clone, SIGNOFF PASS): ``psrr_1k`` 72.9,
       70.2 and 67.3 dB and ``psrr_100k`` 49.0, 48.7 and 49.3 dB at tt, ss_cold and ff_hot; the
       0.12 V step moves Vref by 0.61, 0.62 and 0.60 mV and it never leaves 1 mV; phase margin
       83.5 deg and gain margin 15.8 dB at worst, keeper 96.5 deg; noise 77.8 uVrms at worst
       (ff_hot). Every earlier row met; the cost is a slower start-up (16.4 us at worst against
       3.9), a calibrated Vref sigma of 1.41 mV against 1.21, and 1993 um2 of core area.
   * - P2
     - ``ready`` stayed high while the reference was lost: a brown-out of vdd to 0.7 V for 20 us
       after ``ready`` took Vref to 0.19 V (0.14 V at ff_hot) on the core before P1, and the logic
       had no input that saw it.
     - major
     - The start-up circuit's dead-core flag reaches the logic through a kit buffer; the logic
       catches it in a flop that it sets asynchronously, synchronises it, opens the clock gate on
       it, clears ``ready`` after 4 edges and calibrates again as after a reset once it clears. The
       reset pin, through its kit buffer on vddd, clears the logic when the supplies fall to 0 V.
       ``whole`` on the nominal die of each corner sags both supplies to 0.7 V for 20 us and then
       drops them to 0 V for 5 us, judging the time ``ready`` stays high while Vref is more than
       1 % off (``sag_lost``, ``brownout_lost``, at most 10 us), the fall of the logic's ready
       (``brownout_ready_fall``), Vref at the re-rise (``brownout_rerise``, at most 1 %) and
       ``ready``'s edges through the step and the power-up calibration. The logic bench checks
       the flag's cases around the model.
     - CI run of commit 5325b60: in the sag to 0.7 V Vref moved 0.59, 2.26 and 0.99 % at tt,
       ss_cold and ff_hot, and ``ready`` stayed high while Vref was more than 1 % off for 0, 1.5
       and 0 us (``sag_lost``, at most 10); in the fall to 0 V the logic's ready fell 0.76, 0.83
       and 0.75 us after its start, ``ready`` was high for 0, 0 and 0.64 us while Vref was lost,
       and at its re-rise 120 us after the supplies returned Vref was within 0.0015 % of its
       running state, on the power-up code; no edge of ``ready`` in the step or in the power-up
       calibration. ``logic_bench`` 0 failures with the flag's cases, ``logic_reset`` 0 unknown
       outputs, slack 0.314 and 0.103 ns, no routed violation.
   * - P3
     - A supply held between about 0.3 and 0.5 V: the mended core loses its current there, the
       start-up circuit on the same supply raises no flag, the reset pin still reads high, and the
       tap switches hold Vref on its load. A dip of vdd and vddd to 0.4 V for 20 us at ff_hot
       (``whole`` on the schematic, the dip set to 0.4 V) took Vref 9.5 % low with ``ready`` high
       for 21 us; at tt and ss_cold Vref stayed within 2.2 %.
     - major
     - None in this change: it needs a supply-level detector beside the current sense. It stands
       in ``signoff/pending`` (``ready_low_supply_window``), and the datasheet tells the user to
       hold ``rst_n`` low from a supply monitor where the supply can stay in that window.
     - The run above; not in CI.
