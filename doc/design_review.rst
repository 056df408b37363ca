Design review findings
======================

We keep this table of the findings from the review of the plan (Design review of the plan).
Its first round was made before any design work started. The reviewers looked for failures in
ordinary operation (O), at limits, errors and mode changes (L) and against the budgets (B).
Every finding changed the plan, and no requirement or limit was eased. The review graded
only O6 (minor, listed here as low). The other grades are ours. Sections in the fix column
are those of cuarel: architecture. We update a row when the part that covers it lands. The
status below is that of release 1, closed with the pair generator, the guard rings, the
mirror array, the MiM array and the layout rule script built, and of release 2 so far: the
sizing study (equation (4), the OTA benches and the headroom study on schematics,
doc/sizing.md), the OTA cells signed off on their extraction (doc/ota.md), and the limiter,
the bias and cuarel_taco laid out and signed off, with the tuning, start-up and THD benches
and the limiter's describing function in CI (doc/taco.md, doc/limiter.md).
No finding concerns the MiM array.

A second round (Q1, Q2 and H1, at the end of the table) came from reading the plan and the
specification without simulation. We worked the arithmetic of each case again from its own
numbers and each holds (exp(-0.005 x 62.8) = 0.73 for Q1, 0.113 - 0.050 and 0.113 - 0.041
rad for Q2, 1.15 - 0.55 = 0.60 V against 1.40 - 0.95 = 0.45 V for H1). Each case concerns a
part of release 2, so each is a rule in the plan and a row on the locked pending list until
its bench or study lands. The headroom study has landed and covers H1, and the sizing
simulations reproduce H1 and the trend of Q2 on the sized schematics. Q1 and Q2 stay open
until the quad and tuning benches exist.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run and status
   * - O1
     - If OTA4 is the same cell as OTA1, gm4 equals gm1. With C1 = C2 the damping becomes
       ``b/W0 ~ 2 W0/w - 2/A - 1``, so the oscillator either never starts or runs with a
       quadrature error near 29 degrees at every setting.
     - high
     - cuarel: architecture, sections 4.1 and 4.3. OTA4 is its own cell with its own tail
       segment, and gm4 = k gm1 with k of a few percent. The equation (4) analysis prints
       b/W0 and phi. The sizing aims at b/W0 of 0.05 to 0.1 and phi of at most 3 degrees.
     - open. OTA4 is its own cell, ``cuarel_ota4``, from the OTA generator
       (``blocks/ota.tcl``) with a tail of one unit against the 64 of ``cuarel_ota1``
       (``blocks/otas.tcl``, k = 1/64). ``make taco`` signs the cells off clean in DRC, LVS
       and RC extraction, and its OTA rows judge equation (4) on the extracted OTAs: b/W0 of
       0.053 to 0.100 and phi of 1.85 to 3.12 degrees over five points of the range at tt, ss
       and ff, phi at most 2.74 degrees at tt (run T of doc/ota.md). ``tests/test_eq4.py``
       checks equation (4). The tuning bench (dead_points = 0) and the quad bench come with
       the oscillator.
   * - O2
     - In the pattern D A B B A D, device A owns both outer drain strips beside the dummies
       and device B owns one centre strip. Their drain junction and overlap capacitances
       then differ by tens of percent, far outside the 2% of pair_cap_match.
     - high
     - cuarel: architecture, section 5.1. Each drain strip is shared by two fingers of one
       device and the sources are on the outside (A A B B B B A A on S dA S dB S dB S dA S).
       The generator rejects a finger count per device that is not a multiple of 4.
     - covered by the finger-count rule of ``cuarel::pair::check`` and by the
       pair_cap_match row on every interdigitated instance of the size sweep
       (``signoff run signoff/prims.toml``, bench pair)
   * - O3
     - CI ran only the unit suites. A DRC, LVS or spec failure, or a planted fault that
       goes uncaught, would leave CI green, although CI must build every layout and netlist
       from source and run signoff whole.
     - high
     - cuarel: architecture, section 8. ``make test`` builds every layout and netlist and
       runs ``signoff run`` whole on both configurations. It fails on SIGNOFF FAIL or ERROR.
     - covered in part by ``make test`` through ``.ci/run``. The oscillator configuration
       is not written yet, so only the primitive configuration runs.
   * - O4
     - The first plan allowed CI 120 minutes, twice the 60 minutes the requirements set.
     - medium
     - cuarel: architecture, section 9. The budget table ends at 60 minutes and counts the
       fault runs.
     - covered by the CI wall time in each landing's closing note (budget 60 minutes)
   * - O5
     - The plan drew nfet_03v3_nvt as Magic type mvnnmos. The PDK's tech file extracts
       mvnnmos as nfet_05v0_nvt, so LVS would fail on the device type.
     - medium
     - cuarel: architecture, sections 4.2 and 5.1. nfet_03v3_nvt is drawn as nnmos
       (nnfet).
     - open, covered when nfet_03v3_nvt is first used (signoff lvs on that cell)
   * - O6
     - The plan allowed a dummy tied to its own source, but the rule script accepted only
       dummies on a rail. A pair whose dummies sit on the tail node would fail the script.
     - low
     - cuarel: architecture, section 5.2. A dummy is a gate whose gate, source and drain
       are one net, or whose gate is on a supply net.
     - covered by the dummy rule of ``rules/check.py`` and its tests in
       ``tests/test_rules.py``: a dummy on the tail net S (every swept pair) passes, a dummy
       whose gate is on a tap-tied net passes, and an end gate that is an active finger
       fails. ``make rules`` runs the script on every swept instance.
   * - L1
     - At ss and ICTRL_max the pfet_01v8 mirror needs a source-gate voltage near 1.1 V, which leaves a
       narrow input range, and each input also swings by half the amplitude around VCM.
       The pair enters triode on the peaks at the corner where 120 MHz must be reached.
     - high
     - cuarel: architecture, section 4.2. The headroom budget includes the swing. The OTA
       operating-point study prints both margins at ss and ff and at both ends of the
       ICTRL range before any OTA layout.
     - open. The headroom study (``benches/ota_headroom.sp`` in ``make study``) sweeps every
       swinging input by 400 mVpp and prints vds - vdsat of every device: all margins close at
       tt, ss and ff at both range ends, the least 16 mV at ss at ICTRL_max, with a pfet_01v8
       mirror of L = 0.2 um at about 2 uA/um. Cold ss breaks it at 400 mVpp (listed as
       ``miss:headroom:ss_cold_top``). The tuning bench at ss on the extraction is still to
       come.
   * - L2
     - A symmetric park never starts the oscillator. An amplitude of 0 then meets a 10%
       settling test at once and settle_us = 0 passes. A short run also measures against an
       amplitude that is still growing, and trnoise seeding changes from run to run.
     - high
     - cuarel: architecture, sections 4.3 and 6.2. EN low parks v1 and v2 at unequal
       voltages, so the enable edge gives a deterministic kick. The post script needs the
       last two windows within 2% and inside 150 to 400 mVpp, or it exits non-zero.
     - covered outside CI. EN low parks OUTI at VDD and OUTQ at VCM through two pfet rows of
       cuarel_taco, and ``benches/startup.sp`` starts each end of the range from that
       operating point, with no .ic and no uic, and raises EN at 5 ns. The post script
       ``analysis/startup.py`` and its tests (``tests/test_startup_post.py``): a signal that
       never starts and one that never settles both exit non-zero, 149 mVpp fails and 151
       passes, and a settled signal never reads settle_us = 0. ``tests/test_oscillator_decks.py``
       runs the deck on a stand-in: a rise with a 100 ns time constant reads the hand figure
       of 0.23 us to within a cycle, and a stand-in that never starts fails. On the full
       extraction the oscillator settles 0.024 to 0.210 us after the edge at tt, ss and ff
       and both ends of the range, at 220.9 to 312.9 mVpp (run T2 of doc/taco.md; run O
       gave 0.024 to 0.21 us and 221 to 313 mVpp). The settling row stays on the pending
       list while the bench runs outside CI. Beyond the corners, at ss and -40 C, the bench
       fails at ICTRL_min: the oscillator settles at 124.7 mVpp, and the post script exits
       non-zero rather than print a settling time (run XS, ``miss:taco:ss_cold_amplitude``).
       At ss with low R and C and at ff with high R and C it settles within 0.192 and 0.175
       us at 187.0 to 382.6 mVpp (run XS2).
   * - L3
     - With one OTA cell for OTA1 and OTA2, halving W in OTA1 halves it in both. A top
       point that stops oscillating voided the run instead of failing it, and a wide margin
       at ss could hide the fault.
     - medium
     - cuarel: architecture, sections 4.1, 6.2 and 6.4. OTA1 is its own cell. A dead point
       prints numbers and is counted in dead_points. Equation (4) predicts the faulted
       f_high at ss. A fault that the margin hides is listed as a miss and the margin is
       kept.
     - covered outside CI. The fault is a ``[[fault]]`` of ``analysis/oscillator.toml``
       (``tests/faults/ota1_half_w.patch``), run with the oscillator benches by ``make
       taco-osc-faults``. On the final layout's full extraction the half-width OTA1 stops the
       top point at tt, ss and ff: at ss OUTI falls from 192 to 79 mVpp over 30 cycles at
       138.3 MHz, so f_high reads 0 MHz and tuning_high fails at all three corners (run G of
       doc/taco.md, the fault's own signoff report; run F gave the same at tt and ss before
       signoff's time-out stopped it). A dead point prints numbers, so the fault is a failed
       row, not a void run. The decaying top runs at 138.3 MHz against equation (4)'s 139.3,
       which would pass the row: the dead point, not the frequency, catches it. OTA1 and
       OTA2 are two cells, ``cuarel_ota1`` and ``cuarel_ota2``, drawn by ``blocks/ota.tcl``
       from one parameter list each in ``blocks/otas.tcl``. A change to OTA1's list draws its own primitives and
       its own SPICE view and leaves OTA2's cell as it is (``tests/ota.test`` and the
       rebuilt check of ``make taco``). Equation (4) predicts f_high = 139.3 MHz at ss with
       OTA1's pair width halved, against 156.3 MHz nominal, on the study's schematics
       (``make study``, doc/sizing.md). On the extracted OTAs the nominal top is 136.4 MHz at
       ss (run T of doc/ota.md), so the margin that could hide the fault is smaller. The fault
       is decided on the extracted oscillator.
   * - L4
     - In release 3, B = 0000 leaves no tail current (a dead point). The MSB step passes
       through 0000 or 1111, and B = 0001 puts the lowest setting far below 40 MHz, where
       the settling and amplitude rows still apply.
     - medium
     - cuarel: architecture, section 4.3. A base segment is always on and segments switch
       make-before-break. The span is chosen for settling at the ss low end and for current
       at the ff top. The benches sweep B at both ends of ICTRL.
     - open. The mirror array has its base segment: ``base`` units on their own drain
       port DBASE, which no bit of the word switches, and the mirror_ratio row holds its
       ratio on the two swept arrays that carry one. The switching, the span and the
       benches with B swept come with the coarse word of release 3.
   * - L5
     - A bisection over an ICTRL span of about 5:1 needs 8 steps to reach 80 MHz within
       0.5%, while the plan allowed about 7 runs per corner. The THD bench would miss its
       own frequency tolerance.
     - medium
     - cuarel: architecture, section 6.2. A secant search of log f against log ICTRL
       reaches the target in at most 4 steps.
     - open, covered when the thd bench lands (it prints its final frequency error)
   * - B1
     - As O4, and the plan's own estimate for 2 cores (35 to 70 minutes for the benches
       alone) was already past 60 minutes.
     - medium
     - cuarel: architecture, section 9. The budget is given per phase for 8 and 2 cores.
     - covered by the CI wall time in each landing's closing note (budget 60 minutes)
   * - B2
     - One ngspice run holds one sample, so the sweep points run in series inside it. At
       10 ps steps and 2 us per point one tuning corner takes 16 to 24 minutes, and the
       quadrature check 225 CPU minutes.
     - high
     - cuarel: architecture, section 6.2. The maximum step is 100 ps, each point starts
       from a kick near the final amplitude, windows are 10 cycles, quad runs are short and
       ``.save`` keeps only what is measured.
     - open, covered when the tuning and quad benches land (bench minutes in signoff's
       report)
   * - B3
     - Each planted fault re-runs the tuning bench at three corners on a re-extracted copy,
       and the budget did not count these runs.
     - medium
     - cuarel: architecture, section 9. The faults have their own phase in the budget
       table.
     - open, covered when the OTA1-W-halved fault lands (faults check time in signoff's
       report)
   * - B4
     - The phase-noise stretch row named no corners, so its long transients would run at
       all three, each needing gigabytes of memory at fine steps.
     - medium
     - The locked phase_noise_1mhz row runs at tt only, with its reason.
       cuarel: architecture, section 6.2, measures period jitter over a fixed cycle count
       and saves only the outputs.
     - open, covered when the pnoise bench at tt lands
   * - B5
     - An issue of three hours cannot also hold a 90-minute oscillator sign-off and a CI
       run on a clean clone inside a 300-minute working period.
     - medium
     - cuarel: architecture, sections 6.1 and 9. Design work uses the quick loop
       ``signoff sim CONFIG BENCH --corner tt --samples 0``, and an issue that touches the
       oscillator budgets about 40 minutes of sign-off and one CI run.
     - open, covered when the oscillator sign-off of release 2 lands (sign-off time in
       that landing's closing note)
   * - Q1
     - A mismatch sample whose limiter offset narrows the dead zone can have b/W0 of
       -0.01. Started from a kick, its amplitude falls only to about 73% over a 10-cycle
       window while the outputs stay close to 90 degrees apart, so the sample passes the
       quadrature row although the circuit dies out. A sample with no oscillation has no
       phase at all, and a printed 0 would pass.
     - high
     - cuarel: architecture, section 6.2. A quad sample counts only when both outputs lie
       inside 150 to 400 mVpp and its last two windows agree within 2%. Otherwise it reads
       phase_err_deg = 180.
     - open for the quad bench, which is not built yet (build:r2:quad_sustained). The
       tuning bench already holds the same rule: ``analysis/tuning.py`` counts a point as
       dead when it does not oscillate, when its last two windows differ by more than 2 % or
       when it does not rise above the point below, and prints 0 MHz, 0 mVpp and 180
       degrees for it (``tests/test_tuning_post.py``: a dead stand-in reads five dead points
       and 180 degrees). On the extraction this rule read the ss point at 33.7 uA, still
       growing by 2.7 %, as dead (run T2 of doc/taco.md); at 36 cycles it settles and
       counts (run T3). The quad bench's own post-script
       tests (a decaying and a dead synthetic pair of outputs both read 180) land with it.
   * - Q2
     - The quadrature row names no frequency, but quad ran only at the 80 MHz setting.
       With phi = W0/w2 - 1/A2 and gm/I about 1.2 times higher at 40 MHz, the 1/A2 term
       falls from 0.050 to 0.041 and phi rises from 3.6 to 4.1 degrees at the low end of
       the range, past the 4 degree limit before any mismatch.
     - high
     - cuarel: architecture, sections 3 and 6.2, and the locked row quadrature_error_range.
       The tuning bench prints phase_err_deg at every point of every corner, and quad runs
       every sample at both ends of the range in one ngspice run.
     - open for the quad bench, which is not built yet (build:r2:quad_over_range); the
       tuning bench's part is built and runs outside CI. The sizing prints phi at five points of the range at every corner
       and confirms the case: phi is largest at ICTRL_min (2.84 against 2.49 degrees at tt, 3.48
       against 2.91 at ff), and the transient of the schematic oscillator agrees within 0.15
       degrees (``make study``, doc/sizing.md). On the extracted OTA cells phi is largest at
       ICTRL_max instead (2.74 against 2.18 degrees at tt, run T of doc/ota.md), so both ends
       of the range must be measured. The tuning post script ``analysis/tuning.py`` prints phase_err_deg
       at every point and 180 for a dead one (``tests/test_tuning_post.py``), and
       ``benches/tuning.sp`` runs it at five points of the range on cuarel_taco's extraction
       (``make taco-osc``, outside CI). On the full extraction (run T3 of doc/taco.md, 36
       cycles a point) the phase error is 0.099 to 0.795 degrees over every point of tt, ss
       and ff, largest in the middle of the range at ff, and no point is dead. That is well
       below the 2.2 to 3.5 degrees that the sizing and run T of doc/ota.md predicted; the
       difference has not been studied. The quad bench,
       which holds the mismatch half of the case, is not built yet.
   * - H1
     - The first headroom inequality assumed VCM = VGS_n + Vdsat_tail while the tail
       margin raised VCM by half the amplitude. At 400 mVpp, VSG_p = 0.95 V, VGS_n = 0.65 V
       and 0.10 V of overdrive, both printed margins are positive, yet OTA2's gate peaks at
       1.15 V and needs its drain at 0.60 V while the pfet diode holds it at 0.45 V, so the
       pair sits 150 mV in triode.
     - high
     - cuarel: architecture, section 4.2. The pair margin uses the actual VCM at the gate's
       peak (VDD - VSG_p at full tail current >= VCM + amplitude/2 - Vth_n), the tail margin
       uses VGS_n at full tail current, and an output pfet margin is added. A DC sweep of
       each OTA's swinging input over VCM +- amplitude/2 shows all of them.
     - covered by ``benches/ota_headroom.sp`` in ``make study`` (a CI step): the three
       margins with the actual node voltage at the peak, and the DC sweep of each OTA's
       swinging input, at tt, ss and ff and both range ends. The bench also prints the case
       itself: at ss and ICTRL_max the old form approves the pair by 274 mV, while the sweep at
       the VCM that the old tail margin forces (0.980 V) puts it 124 mV into triode.
       ``tests/test_headroom_bench.py`` checks one point against a separate operating-point run.
       ``benches/headroom_cells.sp`` repeats the sweep on every finger of the extracted OTA
       cells in ``make taco`` (rows ota_headroom_low and ota_headroom_high): at least 30.4 mV
       at ss and ICTRL_max (run T of doc/ota.md).

Third round: the simulation view, the benches' time and the block rings
-----------------------------------------------------------------------

A third round (V1 to V5) read the plan after its changes to sections 5.2, 6.1, 6.2 and 9,
the oscillator's locked limits and configuration and the datasheets of the sizing study, the
OTA cells and the limiter, without simulation (Design review of the plan, third round). Four
findings held and changed the plan; V5 was refuted by the sign-off command's documentation.
The grades are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run and status
   * - V1
     - A planted layout fault is simulated on a view that its copy never built. If the
       reduced view comes from an extraction made apart from the fault's ``make views``, the
       OTA1 W-halved copy keeps OTA1's full pair (f_high at ss 142.3 MHz) and the fault reads
       as not caught; the limiter-open entry likewise sees a working limiter.
     - high
     - cuarel: architecture, section 6.1: the configuration and every [[fault]] build name
       the target that runs ``signoff extract`` on the tree it stands in and then the
       reduction; the view's first line records the digest of its GDS.
     - fixed. ``make taco-view`` runs signoff's pex check on the tree it stands in and
       ``analysis/view.py`` on its netlist, and writes the GDS digest on the view's first
       line; ``signoff/taco.toml`` reads it through ``extracted``, and every layout fault's
       build is ``make views taco-view``. ``tests/test_view.py`` covers a resistor each side
       of the fraction, a resistor below it at one node only, the only bridge, the stronger
       of two bridges in both orders, a hand ladder, garbled netlists, the built view's
       digest, and the W-halved patch in a copy, whose view holds 33.75 um of OTA1's pair
       against 67.5 and OTA2's unchanged. The planted half-width OTA1 runs on its own view in
       CI (``ota1_half_w``, ``signoff/taco.toml``). The plan's 1 % fraction raised the top
       tuning point's frequency and supply current by 0.8 % against the full extraction at ss
       (run V of doc/taco.md), eight times the tolerance of the view check; the view drops
       below 0.03 % of each node's conductance, and ``make view-check`` holds it to the full
       extraction in CI.
   * - V2
     - The limiter-open fault cannot fail the locked amplitude row: without a limiter the
       extracted OTAs clip at 345 and 356 mVpp, inside 150 to 400 mVpp.
     - medium
     - cuarel: architecture, section 6.4: three entries, on lvs, the locked amplitude row and
       the block's own row amplitude_limit, set from OTA2's headroom at ss and -40 C.
     - row amplitude_limit (288 mVpp, derived beside it in ``signoff/taco.toml`` and in
       doc/taco.md) and the entry ``limiter_open_amplitude_limit`` of
       ``analysis/oscillator.toml``, beside ``limiter_open_amplitude``; both run on the view
       of their own patched copy (``make taco-osc-faults``, outside CI, run G2 of
       doc/taco.md). The lvs entry is caught in CI. The locked-row entry is not caught
       (219.9 to 322.3 mVpp, run G2), and the intact oscillator already fails
       amplitude_limit at the fourth and fifth points of every corner in CI (up to 312.8
       mVpp, run C3), so the new entry cannot be caught either; all three are on
       ``signoff/pending`` (``taco:spec:amplitude_limit``,
       ``miss:fault:limiter_open_amplitude`` and ``miss:fault:limiter_open_amplitude_limit``).
   * - V3
     - The budget of section 9 does not close at 45 minutes: about 320 CPU-min, 50 wall
       minutes on 8 cores, with every release 2 bench on the pruned view.
     - medium
     - cuarel: architecture, section 9: table recomputed; ``alter`` of the ICTRL source
       without reset; 5-cycle quad windows; the tail unit as one finger of its width named
       as the lever.
     - open. The tuning and start-up benches, the half-width fault and the view check run in
       CI on the view, with ``alter`` between points, a kick for each point's start and 26
       cycles a tuning point; the minutes of each phase on a clean clone stand against
       section 9 in doc/taco.md (Bench minutes). The quad bench costs about 4.3 CPU-min a
       sample at 20 cycles an end (run Q), so its 90 samples alone exceed the 45 minutes on 8
       cores. The mirror generator draws tail rows from units of one or two fingers; a tail
       unit of two fingers of 0.84 um (run N of doc/taco.md, section "Tail unit of two
       fingers") cut the top tuning point to 0.63 of its CPU and signoff's whole run to 0.60,
       but ota_headroom_high fell to -1.14 mV at ss, so today's tail of four 0.42 um fingers
       stays; with ICTRL_max trimmed by 5.4 % every OTA row held on it (run N2, headroom 3.9
       mV), a change of the datasheet's range whose benches and crossings are not run yet. A
       unit of one finger would leave OTA4 a lone finger, which the generator does not draw.
       Two of section 9's levers are now taken. The start-up bench ends a setting once both
       outputs have held within 0.5 % over three windows of 10 periods (run H of doc/taco.md,
       section "Start-up hold"). Its figures at tt, ss and ff are unchanged to 0.03 %, the
       top of the range runs a fifth of its old length, and a slow drift still runs the
       whole length (``tests/test_oscillator_decks.py``). The half-width fault runs the
       tuning bench's top point alone (run FH). Runs C11 and C12 of ``.ci/run`` on a clean
       clone ended green in 36.6 and 37.3 minutes, C11 with 230.8 CPU-min in an hour that ran
       the unchanged tuning bench at 1.52 times run C6's CPU. The projection with quad, THD, supply step and phase noise is
       still about 640 CPU-min at run C6's rates, and about 340 with the two-finger tail and
       16-cycle quad ends, so the budget stays open until the redesign and the quad bench.
       With the THD bench and limiter_df in CI, runs C14 and C15 ended in 44.5 and 49.8
       minutes at about 320 CPU-min, with the view check's THD point outside CI.
   * - V4
     - The ring rule cannot judge a block: OTA1's eight tail rows share their ptap walls, so
       "one hole holding every device" fails the intact OTA, and "every device in some hole"
       passes a cut wall between two tail rows.
     - high
     - cuarel: architecture, section 5.2: each block writes its ring list beside its layout;
       every listed ring is one hole holding exactly its devices; the block's planted cut is
       on a shared inner wall.
     - fixed: ``gen/geom.tcl`` writes every cell's ring list, ``blocks/build.tcl`` puts each
       block's beside its GDS, and ``make rules`` (a CI step) runs ``rules/check.py`` on every
       primitive and block. ``tests/test_rules.py`` covers an intact stack and the built
       blocks, a cut outer wall, a cut inner wall (at 5 nm and at a tap width), a listed
       device that is not drawn, an unlisted diffusion, a ring of the wrong kind, a garbled
       and a missing list. The planted cut between TAIL4 and TAIL5 of OTA1
       (``ota_tail_wall_cut``, ``signoff/taco.toml``) is caught (run W of doc/taco.md).
   * - V5
     - Refuted: ``reset`` would redraw the mismatch, so the two ends of a quad sample would
       be different circuits.
     - none
     - None needed: a spec bench run is one sample and keeps its mismatch across
       ``alterparam`` and ``reset`` (the sign-off command's documentation of spec benches).
     - no change; the quad bench (``benches/quad.sp``) changes ICTRL by ``alter`` without
       reset, and its two mismatch samples at each corner read different phase errors at tt
       (0.887 and 0.324 degree at ICTRL_min, run Q), so the sample is drawn and held.

Fourth round: amplitude control, distortion and the budget with every bench
---------------------------------------------------------------------------

A fourth round (D1 to D5) read the plan after its changes to sections 2, 4.4, 6.2, 6.4 and 9,
with the oscillator's limits, configuration and pending list and the datasheets of the sizing
study, the limiter and the oscillator, without simulation (Design review of the plan, fourth
round). All five held when their figures were checked against those files. The grades are
ours.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run and status
   * - D1
     - The first amplitude aim (170 to 230 mVpp) was not derived from the THD row: from 3.87 %
       on OUTQ at 273.7 mVpp at ff, HD2 scaling as the amplitude and HD3 as its square give
       3.0 % at 230 mVpp with no margin, on the better output, and a limiter that acts within
       each cycle moves the ff bottom toward the 150 mVpp floor.
     - high
     - cuarel: architecture, section 4.4: the worse output at 80 MHz at or below 200 mVpp at
       every corner, the ff bottom at or above 165 mVpp, the spread of the edges a target;
       2 % at tt needs the OTAs' linearity.
     - open; measured. The THD bench (``benches/thd.sp``, row thd_80mhz) runs in CI at tt, ss
       and ff on the view and fails at every corner (run TH of doc/taco.md: OUTI 4.75, 5.54
       and 4.66 %, OUTQ 3.50, 3.36 and 3.87 %), so ``taco:spec:thd_80mhz`` stays on
       ``signoff/pending`` as the first recorded attempt. Run TH's tt figures, scaled as the
       finding does, give OUTQ 3 % at about 246 mVpp and OUTI at 177 mVpp of fundamental, and
       OUTI 2 % only at 122 mVpp, below the amplitude row's floor: the OTAs' linearity comes
       first. The amplitude rows run at every point of the tuning bench in CI. The study's
       attempts are the next issue.
   * - D2
     - The OTA-side levers have no room: a larger pair Vov at the same gm costs current, and
       5.7 % more current took ota_headroom_high at ss from 9.5 to -1.1 mV (run N); the tail
       lever spends the same margin; ota_damping and ota_phase leave the predistortion almost
       nothing; laying out the limiter before the tail change draws it twice.
     - high
     - cuarel: architecture, sections 2 and 4.4: the study settles the OTA side first (which
       lever gets the headroom, with headroom, damping and phase recomputed, and the cold ss
       damping lever named), then sizes the limiter; one layout step draws the OTA changes,
       the tails and the limiter.
     - open, for the study. The decomposition of doc/taco.md ("Where the distortion comes
       from", runs ER, ES and EC) names the OTA-side term it must act on: OTA1's second
       harmonic, most of which comes from its input running 31 mV off balance, where OUTQ's
       DC level holds OTA1's rectified current at zero (centred, OTA1's share of OUTI's HD2
       falls from 5.04 to 1.42 points and OTA2's rises from 4.01 to 4.86 of OUTQ's).
   * - D3
     - limiter_df tested both ends at 1 to 150 MHz around VCM: ICTRL_min never runs above 25
       MHz, ICTRL_max at ff runs at 177 MHz, and node 1 sits up to 17 mV above VCM, so one
       side clips first, and the bench printed no DC or second-harmonic current to show it.
     - medium
     - cuarel: architecture, section 6.2: drive around node 1's DC level from the tuning
       bench, at each end's own frequency per corner and at 1.25 times the ff top; print the
       DC and second-harmonic currents.
     - fixed. ``benches/limiter_df.sp`` drives the extracted limiter on the extracted bias
       block about node 1's DC level from the tuning bench of run C12 at each corner and end
       (2.2 to 8.5 mV above VCM), at 1 MHz, at each end's own frequency and at 1.25 times the
       ff top, and ``analysis/limiter_df.py`` prints G, B, the DC and the second-harmonic
       current. Its row limiter_df_speed runs in CI at tt, ss and ff and misses at every
       corner and end (run DF2 of doc/limiter.md: G at 100 mV within 1.5 uS of zero at the
       oscillator's frequencies against 110.6 to 794.9 uS at 1 MHz), listed as
       ``taco:spec:limiter_df_speed``. ``tests/test_limiter_df.py`` covers a resistor, a
       capacitor, a square-law current, each limit of the post script from both sides, garbled
       and missing files, and the deck on stand-ins through ``benches/corner_run.tcl``; at tt
       and 60 uA the bench's G lies within 0.34 % of the describing function of the DC sweep
       (run DX). CI drives the row's 100 mV alone; the sweep of 25 to 150 mV (run DF1) costs
       21 to 30 CPU-min a corner and runs outside CI.
   * - D4
     - A faster limiter with fewer devices breaks another row: fewer output fingers lower the
       mirror ratio that sets limiter_slope (254 uS against 150 at ss and ICTRL_min allows
       only down to about 1:9.5), and a standing current to keep the rectifying nodes near
       conduction shows in limiter_leak and limiter_conductance, already at 204 to 387 nA and
       5.4 to 15.3 uS at the hot ff crossing.
     - medium
     - cuarel: architecture, section 4.4: a speed budget in the study; every attempt judged on
       limiter_df with slope, leak and conductance; the rectifying nodes' wiring first.
     - open, for the study. limiter_df and its row now run in CI beside limiter_slope,
       limiter_leak and limiter_conductance at tt, ss and ff, so each attempt is judged on all
       four; the crossings stay in ``make crossings-taco``.
   * - D5
     - The CI projection left out what the changed plan adds: the THD bench at section 4.4's
       counts, the limiter_df runs, a THD point in the view check and the open limiter's
       amplitude_limit entry; the limiter's 424 of 1,260 transistors cap the device-count
       lever at about a third.
     - medium
     - cuarel: architecture, section 9: these costed; each fault's tuning runs limited to the
       points its row needs; the device-count lever measured on the first redesigned layout
       before quad moves into CI; the short form named if still above 300 CPU-min; memory as
       a bound on concurrency.
     - open. The THD bench (three corners, one run each from the committed start currents)
       and limiter_df (100 mV alone, about 4 CPU-min a corner, run DF2 of doc/limiter.md) run
       in CI at a lower priority than signoff's tuning runs; the THD point of the view check
       (21.3 CPU-min on the full extraction in run C13) runs outside CI in ``make
       view-check``. Runs C14 and C15 of ``.ci/run`` ended green in 44.5 and 49.8 minutes at
       about 320 CPU-min, beyond section 9's 300; the minutes of each phase stand in doc/taco.md, section "Bench
       minutes". The half-width fault runs its top point alone (run FH). The open limiter's
       amplitude_limit entry stays outside CI while the intact oscillator misses that row.
       The device-count lever waits for the redesigned layout.
