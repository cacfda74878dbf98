Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from
the requirements and the plan alone, by hand calculation. A second review of the plan and
the specification followed, also by reading only. Each finding that held is listed here
with the fix and the test or run that covers it. Status is that of the signoff run named
in ``README.md`` unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A megohm R0 bank puts picofarads on the negres X node. Reflected to the integrating
       node this is a negative capacitance and conductance at f0, enough to make the filter
       oscillate.
     - blocking
     - Negres Z output scaled to i_x/8, one rppd segment a bit, switches at the X end.
     - ``stable`` (near5.decay_db) and ``q`` rows; project row ``znode_reflect`` (at most
       5%). Met at tt.
   * - R2
     - One R0 design for two nodes with different loads leaves one node short of margin.
     - blocking
     - ``r0bank_bp`` and ``r0bank_lp`` sized apart (R_unit about 1.14 and 1.74 MOhm).
     - ``znode`` row on both nodes; ``integ_g0``.
   * - R3
     - The integ bench with N's Y and ZB both on OUT measures a damped integrator.
     - blocking as benched
     - OUT loaded with passive next-stage impedances only, the load conveyors on their own
       copy of VREF.
     - ``integ`` bench; ``integ_g0`` and ``integ_phase``.
   * - R4
     - VIN's DC path through a large R_B leaves LP far from VREF after start-up.
     - blocking
     - R_B of about 25 kOhm, inside the 44 kOhm bound that R_B (C0 + Cm) <= 5 us gives for
       the bench transducer; DC sink at VIN for P1's Y offset.
     - ``startup`` row with the transducer at VIN.
   * - R5
     - Moderate inversion puts code 2 well under 2.5 MHz.
     - minor
     - Changed after the second review: a half-unit leg on for codes 1 to 31 (case 2 below).
     - Project rows ``typ_f2`` and ``typ_f18``; tuning rows.
   * - R6
     - Headroom at ss_hot, code 30-31, binds the top of the tuning range.
     - blocking
     - VREF at VDD/2 with M1/M2 in isolated p-wells; bias sources and output-mirror
       diodes sized for Vdsat at ss_hot code 31.
     - ``tuning_high`` at ss_hot; the window runs in ``doc/window_runs.md``.
   * - R7
     - No overdrive of M1-M4 met both headroom and HD3.
     - blocking
     - Isolated p-wells give back about 0.35 V, which opens the window. Vov of M1-M4 is
       about 0.17 V at code 8.
     - ``hd3`` and ``tuning_high``; the window runs.
   * - R8
     - R0 tracks 1/code but Rz does not, so the margin falls with code.
     - blocking
     - R_unit sized at code 31 for a ratio near 1.4 at ff_hot.
     - ``znode`` row over codes 1-31, five corners, 20 samples.
   * - R9
     - A failed measure can pass a one-sided row.
     - false pass
     - Each deck fails on a missing measure; peaks must lie inside the sweep with gain
       3-9 dB; f1 < f2 < f8 < f18 < f31; integ fails when the phase at 100 Hz says
       Req < 0.
     - Benches and the pytest cases of ``scripts/``.
   * - R10
     - The integrator phase budget did not add up at code 18.
     - blocking
     - r_s per node, set to null the error at code 8; integn has its own r_s.
     - ``integ_phase`` at codes 2, 8, 18.
   * - R11
     - CI time did not add up without parallel runs.
     - margin
     - Benches budgeted in CPU seconds; signoff runs with ``-j``.
     - CPU and wall time of ``.ci/run`` in ``README.md``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - With VREF below mid-rail in every bench, each row can pass while the filter fails at
       the mid-rail reference that the specification gives.
     - blocking
     - VREF is VDD/2 in every bench. M1/M2 sit in isolated p-wells with bodies on their
       sources, which removes about 0.35 V of body effect from the top stack.
     - Every bench (``benches/supply.inc``); ``tuning_high`` at ss_hot. Fixed.
   * - 2
     - Code 2 lands 10-16% under 2.5 MHz at typical and no row gates it.
     - minor
     - A half-unit leg adds 0.5 uA to I_SS for every code but 0. It is gated by five
       parallel switches, so no logic is needed.
     - Project rows ``typ_f2`` and ``typ_f18`` (5% at typical); ``tuning_low`` at ff_cold.
       Fixed.
   * - 3
     - Measured at the node pin, R_neg includes the negres's own port conductances, and the
       ratio reads high.
     - false pass
     - The znode bench reads R_neg as 8 dV/di_X from the change of the negres X current
       (the current of the integrator's own VREF copy), and takes 1/Rz = 1/Req + 1/|R_neg|.
       N's Y load on BP is a separate conveyor, so the ZB damping is not counted as load.
     - ``znode`` row. Fixed.

Review of the first whole circuit
---------------------------------

One reviewer who had no part in the design read the specification, the plan and the first
whole circuit, worked cases by hand and ran three short simulations. Status is that of the
signoff run named in ``README.md`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C1
     - The code map has no room for mismatch. Over 20 fixed-seed samples f1 at ff_cold
       reached 2.4999 MHz (sigma 3.1%), and at typical f2, f8 and f18 left their 5% windows
       in 4, 4 and 14 of 40 samples.
     - fails tuning_low and typ_fc under mismatch
     - The conveyors' bias mirrors at four times the gate area, the code legs at 8 um x 16 um
       unit fingers and about twice the overdrive, the code map reshaped (an extra 0.3 unit
       from code 2 up) and centred. Runs on scratch copies of the netlists showed that most
       of the remaining spread comes from the conveyors' NMOS output mirrors and translinear
       loops, which set the mirror pole and the headroom, so they were left as they are
       (``failures/code-map-mismatch.md``).
     - Project rows ``typ_f2_mc``, ``typ_f8_mc``, ``typ_f18_mc`` at typical and ``tuning_low_mc``,
       ``tuning_high_mc`` at ff_cold and ss_hot, each over 20 samples in CI; ``make mc``
       (``mc.md``). The nominal code map and the tuning rows over mismatch are met.
       ``typ_f2_mc`` and ``typ_f8_mc`` miss in 3 and 1 of 20 samples on the drawn core and
       stand pending with their attempts.
   * - C2
     - The integrator's phase error swings with the code, from 1.7 deg of lag at ff_hot
       code 2 to 1.7 deg of lead at ss_cold code 18, and wiring on P1's loop and mirror
       nodes only adds lag.
     - fails integ_phase after layout
     - The fixed rppd r_s is replaced by ``rzero``: a triode PMOS under the MIM, biased from
       a quarter of I_SS, whose Ron follows Rx over codes, process and temperature
       (reviewed below, Z1-Z6).
     - 31-code phase sweep at five corners (``phase_sweep.md``): within 1.02 deg on the
       extracted core. ``integ_phase`` on the extracted core. Met.
   * - C3
     - signoff cannot judge a drawn block that holds the kit's isolbox (lvs: "uses isolbox,
       which is neither a defined subcircuit nor a device of the kit"; pex: "Magic can't
       extract the isolbox").
     - blocks the extracted rows
     - The project's own extraction (Magic's capacitance netlist with one isolbox line for
       each drawn well) is given as ``extracted``. The lvs item stays pending under
       'tool:', and netgen with the kit's setup stands in.
     - ``signoff/integ.toml`` (drc, pex and its row met); the netgen match of ``make lvs``
       in ``make test``; the layout fault ``loop_diode_on_m2``, caught by it. The lvs item
       is pending under 'tool:'.
   * - C4
     - A model built from Rx, Rz, Cz and one mirror pole misses model_f0 by 6.4% at code 2,
       because N's ZA and ZB current gains are not 1.
     - fails model_f0
     - The Verilog-A model takes each output's current gain, pole, Rz and Cz from block runs
       at its corner, and P1's gain and pole from the drawn core as extracted
       (``model.md``).
     - ``model_f0`` at the five corners in the ``.ci/run`` of commit cf73cf8: worst 0.58%
       (ss_cold). The 31-code sweep of ``make model-sweep``: worst 1.98% at code 31, ss_hot.
       Met.
   * - C5
     - The isolated p-wells conduct when VREF or VIN rises before VDD (about 1.2 mA from
       VREF into VDD at VDD = 0 by hand; 2.9 to 5.8 mA in the start-up run, with the
       benches' 100 Ohm VREF source).
     - risk
     - VREF and VIN are rated at most VDD + 0.3 V in the data sheet, with the reason, and a
       start-up run with VREF up 10 us before VDD records the current it draws.
     - ``datasheet.md`` (absolute maximum ratings and the start-up with VREF leading VDD,
       bench ``start_vref`` at the five corners, run at commit d012a73). Recorded, gates
       nothing.

Review of the tracking zero
---------------------------

Before ``rzero`` was built, a reviewer who had no part in it checked the proposal against
the specification and ran the integ, near5, hd3 and start benches on scratch copies at the
five corners. Findings that held:

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - Z1
     - The proposal gave integn's triode twice the width of integ's, which halves its
       resistance, but N needs about twice integ's r_s. Q near 5 MHz then reads 2.41 at tt
       and 2.56 at ff_hot.
     - blocking (q)
     - integn's MT is narrower than integ's (120 um against 180 um at the same diode).
     - ``q`` and ``q_tight`` rows. Met, Q 1.94 to 2.15 over the corners.
   * - Z2
     - MT was sized by hand about 1.6 times too wide. The phase lead falls to 1.3 deg and integ
       lags 1.99 deg at ff_hot code 18 on the schematic, which leaves nothing for wiring.
     - blocking on the extracted core
     - MT sized by simulation.
     - ``integ_phase`` on the extracted core; ``phase_sweep.md``.
   * - Z3
     - The spread over corners does not vanish. The MIM corner moves fu against the mirror
       pole by about 0.65 deg and 1/G0 moves by about 0.3 deg, and Ron/Rx follows neither.
     - risk
     - The spread is budgeted as it is (1.8 deg on the schematic), and the drawn core's
       zero is set for the extracted netlist, where wiring adds lag.
     - ``phase_sweep.md``; ``integ_phase`` on the extracted core.
   * - Z4
     - MB has only 0.19 V of Vds at ss_cold and ss_hot, code 31, with MD at W/L 1.5.
     - minor
     - MD at W/L 5 (10.5 um x 2 um), so MB keeps about 0.45 V, and MT widened to match.
     - ``tune`` at ss_hot (``tuning_high``).
   * - Z5
     - Each rzero draws up to about 9 uA from VREF at code 31, twice the first estimate.
     - minor
     - The VREF load current against code goes in the data sheet.
     - ``datasheet.md`` (bench ``power_code``, codes 1 to 31 at the five corners). Recorded.
   * - Z6
     - The zero moves the code map: typ_f18 rose toward its 7.875 MHz limit with one trial
       sizing.
     - minor
     - The code map was centred after the final sizing.
     - ``typ_f18`` and ``typ_f18_mc``. Met.

Checked and found sound by that reviewer: MT stays linear at 200 mVpp (HD3 unchanged), Ron
follows the square-root law within 3% from code 1 to 8, no junction of rzero conducts at code 0
or with VREF up before VDD, Ron mismatch costs at most 0.06 deg, and MT adds no flicker noise
because it carries no DC current.

Findings of the data sheet and the drawn schematics
---------------------------------------------------

Running the data-sheet benches and drawing the leaf schematics in xschem raised three more
findings. They were not reviewed by anyone outside the work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - The kit's xschem check flags devices outside the range it allows for sg13_hv (finger
       width up to 10 um, length up to 10 um): the conveyors' M9, M10 (13.5 um fingers) and
       M3, M4 (10.5 um), r0bank MS4 (16 um), rzero MD (10.5 um), sfbuf MB1, MB2 and MF
       (12 um), bmirror MPD and MO1 to MO6 (13 um), and bmirror's 16 um long legs, MR and MIB.
       The models are used there without data that backs them.
     - risk
     - Fingers split at the same W and L, 16 um channels drawn as two 8 um devices in
       series, the core redrawn (E3 below).
     - ``make test`` (device-range check). Closed.
   * - D2
     - The specification of this filter runs to 3.6 V with the code switches at 0.45 um,
       and the kit's rating for its thick-oxide MOS is in a document that could not be read
       on the machine.
     - risk
     - The data sheet states VDD at most 3.6 V with no margin, quotes no kit rating and
       names what the kit does show (E4 below).
     - ``datasheet.md``, absolute maximum ratings. Open.
   * - D3
     - ``benches/nearest.inc`` picks the code nearest 5 MHz under each bench's own drive, so
       at ff_hot near5 (transducer at VIN) judges code 7 while hd3 (1 kOhm at VIN) judges
       code 8.
     - minor
     - None. Each row is judged at the code that its own drive centres nearest 5 MHz.
     - near5 and hd3 rows. Recorded.


Review of the drawn-core release and of the next plan
-----------------------------------------------------

The release with the drawn integ core, the model and the data sheet was reviewed by running
it from fresh clones and at corners, samples and transients that CI does not use (E1 to E8),
and the plan that follows it by hand calculation (F1 to F5). E6, F3 and F5 (supply
rejection) were taken up in the release after it. Status is that of the signoff run named in
``README.md`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - E1
     - ``.ci/run`` on a fresh machine stops in pytest with "No module named 'matplotlib'",
       because it installed only numpy, scipy and pytest into the Python it found.
     - blocking
     - ``requirements.txt`` lists every package that the scripts and tests import; the
       Makefile installs them into ``.venv``, first on PATH for every recipe and for signoff's
       post scripts. ``.ci/run`` adds only what the machine lacks from apt.
     - ``.ci/run`` in a fresh clone with an empty HOME and a bare Python first on PATH
       (README). Closed.
   * - E2
     - ``make typ`` on a fresh clone stops on the missing extraction of integ.
     - blocking
     - Every design target depends on the environment, the leaf netlists and the extracted
       netlist.
     - ``make typ`` in a fresh clone with an empty HOME (README). Closed.
   * - E3
     - Fingers over 10 um wide (conveyor M9, M10, M3, M4, r0bank MS4, rzero MD, sfbuf, bmirror's
       PMOS) and 16 um channels (bmirror's legs, MR, MIB), outside the range of the kit's
       models.
     - risk
     - Fingers split at the same W and L; 16 um channels as two 8 um devices in series; the
       integ core redrawn. netgen cannot see finger counts, so a check of its own stands.
     - ``make test`` runs ``scripts/device_range.py`` on every leaf netlist and the
       extracted netlist; every row rerun. Closed.
   * - E4
     - The data sheet's absolute maximum quoted a kit document that could not be read.
     - honesty
     - The ratings cite only what the kit on the machine shows (the supplies in the corner
       names of its IO library) and say that the process specification was not read.
     - ``datasheet.md``, absolute maximum ratings. Closed.
   * - E5
     - f31 at ss_hot had 0.18% of room over 40 samples (sigma 0.89%).
     - risk
     - Both MIMs trimmed from 63.1 to 62.8 um square (0.95% less C), taking no headroom.
       Nominal f31 at ss_hot is 7.80 MHz.
     - ``tuning_high`` and ``tuning_high_mc``; 40 samples at seed 7 (``doc/f31_room.md``).
       Closed.
   * - E6
     - Supply rejection of 17 dB at f0.
     - weak figure
     - Path by path from a split-supply run (``runs/supply_split.toml``): M9/M10 halved to
       54 um and P9 bypassed to VDD by a 7 pF gate capacitor (MC9); the isolated wells' rings
       on VQ, VDD through 200 kOhm and 5 pF (``ringq``); sfbuf's I_B bypassed by 10 pF (MCB);
       a 40 fF MIM from VDD to D4 (CC4) that cancels what M10 and the Z mirror inject. The
       drawn core keeps P9's riser away from OUT's. No stack loses headroom. The attempts
       that failed are in ``doc/failures/supply-rejection.md``.
     - Project row ``psrr_f0`` (at least 30 dB at five corners, drawn core); the split record
       ``doc/supply_split.md`` and the data sheet's table of paths. Met.
   * - E7
     - Code 0 left 124 uA flowing at tt, while the data sheet said it turned the filter off.
     - false claim
     - A deglitched code-zero detect opens the I_B reference and clamps sfbuf's bias off,
       parks VOUT at VSS and holds BP and LP at VREF; the code legs stop everything else.
     - ``off_current`` and ``wakeup`` rows at five corners; fault ``bias_switch_on``.
       Met.
   * - E8
     - The model's Q runs 4 to 6% below the transistors'.
     - model fidelity
     - Open.
     - None yet; ``model-q`` stands in ``signoff/pending``.
   * - F1
     - Power-down cannot open the reference diode, because the host forces IREF in.
     - blocking
     - MR keeps carrying IREF; only branches fed from VDD turn off. The off bench takes IREF
       from a supply of its own, so it is counted apart.
     - ``off`` bench, ``off_current`` row. Met.
   * - F2
     - At code 0 BP, LP and VOUT would have no DC path, and a long power-down could leave
       the integrating nodes near a rail.
     - risk
     - Transmission gates hold BP and LP at VREF, MK parks VOUT at VSS. The wake-up bench
       starts with BP and LP at either rail (.ic).
     - ``wakeup`` row at five corners, from both rails. Met.
   * - F3
     - The isolated wells' ring and p-well nets are typed, not read from the layout.
     - risk
     - ``layout/extract.tcl`` asks Magic for the net of each p-well and of its n-well ring at
       probe points that ``layout/integ.tcl`` writes, and ``scripts/integ_netlists.py`` stops
       when those pairs differ from the schematic's isolbox terminals carried up to integ.
       VQ is a labelled port of integ.
     - ``make drawn`` in ``make test``; fault ``ring_on_vdd`` (P1's rings drawn onto the VDD
       rail, which netgen passes) in ``signoff/integ.toml``. Met.
   * - F4
     - The assembled top has no judge.
     - risk
     - Open, with the drawing of the remaining blocks.
     - None yet; ``layout-rest`` stands in ``signoff/pending``.
   * - F5
     - 30 dB of supply rejection leaves no room, and wells on a quiet node risk latch-up.
     - risk
     - Every path's residual share at each corner is in the split record; bmirror's path still
       cancels part of the conveyors' at every corner, and CC4 cancels part of the rest. Only
       the rings (n-type, around the loop NMOS p-wells) left VDD; no PMOS well or source sits
       on a filtered node. VQ lags a fast rise, so the data sheet asks for a VDD rise of 10 us
       or slower: at 4 us a ring junction conducts by 0.75 V.
     - Project row ``ramp_forward`` (``benches/ramp.sp``, a 10 us rise, at most 300 mV at five
       corners); ``doc/supply_split.md``. Met.

Also noted at that review and checked here: the off-current transient runs 100 us after the
step to code 0 and measures over its last 10 us, and a code step skewed by 5 ns through
00000 does not fire the power-down switches (project row ``skew_step``).


Review of the release repairs, and of the plan for the modes
------------------------------------------------------------

The release with the power-down was run from fresh clones and at mismatch sets, duty cycles,
power-on cases and loads that CI does not use (G1 to G6), and the plan for the modes was read
by hand calculation (H1 to H5). Status is that of the work tree of this release; the figures
are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - The typical code map passes CI's seed by chance, and the README's one part in a
       hundred was not measured.
     - claim wrong
     - A yield run of 300 samples over seeds 2, 3 and 5 (``make yield``). Of three weightings
       of the legs, bit 0 at 1.235 units, bit 4 at 15.75 and offsets of 0.28 and 0.5 unit is
       kept: it centres code 2 and takes code 18 down 0.6% with code 31 held. The spread at
       code 2 is the conveyors' own and stays.
     - ``doc/yield.md`` gives each row's miss rate; ``doc/failures/code-map-yield.md``. Code 2
       still misses 4.3% of parts and code 18 0.67%. Partly met.
   * - G2
     - VIN's DC level is an unstated condition.
     - risk
     - The input common-mode range is stated from a bench that steps the source's DC level.
     - Project rows ``vin_offset_fc`` and ``vin_offset_q`` at five corners; the data sheet's
       Input common-mode range (VREF - 48 mV to VREF + 95 mV at the pin). Met.
   * - G3
     - The output's drive is not stated.
     - risk
     - ``benches/zout.sp`` in ``make datasheet-runs``.
     - The data sheet's Output drive: about 1 kOhm at 5 MHz, 14.9 kOhm or more to VREF for
       1 dB of loss. Stated.
   * - G4
     - Wake-up at low codes misses 2 us.
     - weak figure
     - A boost of tens of uA (MBA, 12 um x 1 um off the IREF gate) into bmirror's SUM for about 0.3 us after PDB rises, and the
       hold on BP and LP kept for about 0.6 us, both timed by a capacitor that one unit leg
       discharges (``doc/failures/wake-up.md``).
     - Project rows ``wakeup_low`` (code nearest 2.5 MHz), ``wakeup`` and ``wakeup_top``
       (code 31) at five corners; fault ``wake_boost_off``. Met.
   * - G5
     - The wake-up bench does not start from the rails that its row names.
     - claim overstated
     - The rows now name the state that 3 us of power-down leaves (BP and LP at VREF). With
       the clamps of G6 the operating point in power-down does not converge at ss_cold, so the
       bench starts at the code and powers down first.
     - The rows' wording. A start with BP and LP at a rail is not simulated
       (``wakeup-rails`` in ``signoff/pending``). Open.
   * - G6
     - The off current is slow to fall.
     - weak figure
     - MCS holds SUM at VDD, and MZ1 to MZ5 and MZD hold the copies' diodes and the sink
       diode at VSS, in power-down.
     - ``off_current`` now 5 to 6 us after the step, at five corners. Met. The current
       against time for the data sheet is not built.
   * - H1
     - The benches' checks assume the band-pass output at Q = 2.
     - blocks the modes
     - Open, with the modes.
     - None yet.
   * - H2
     - Q = 4 cannot hold +-20% as budgeted.
     - risk
     - Open, with the modes.
     - None yet.
   * - H3
     - Wake-up and supply rejection scale with Q.
     - risk
     - The bias chain now settles under the boost before the hold ends; the rows at Q = 4
       come with the modes.
     - None yet.
   * - H4
     - A coupling capacitor ahead of P1's Y contradicts the LP output.
     - design
     - The input stays DC-coupled, with a stated common-mode range (G2).
     - The data sheet's Input common-mode range. Closed for the band-pass output.
   * - H5
     - The new rows push CI past its CPU budget.
     - risk
     - The code search brackets the code from the square-root law in 2 to 4 AC runs
       (``doc/nearest.md``), and the off bench ends 6 us after the step in place of 100 us.
     - The README's CPU time of the last whole run. CPU seconds a bench are not given yet.
       Partly met.

Finding on the documented wake-up
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - W1
     - A 20 mV peak tone from 1 kOhm misses 2 us at ff_cold, code 1: waking's output
       disturbance does not scale with the signal.
     - claim overstated
     - Documents name the 50 mV tone and benched IREF.
     - Not simulated here. Stated.
