Design review
=============

The plan of Bazel was reviewed before any circuit existed, by reading and hand calculation. A
second reading of the plan and the specification added four cases. Each row gives the failing
case, its severity, the fix taken or the reason for none, and the bench, row or run that covers it.
Row names are those of ``signoff/bazel.toml`` and the specification rows it includes. A row that
is not built yet says so and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - refp through a boosted NMOS. At slow the 1.7 vdd gate sits about 0.2 V below threshold
       with the source at refp. A device wide enough to settle leaks 5 to 10 nA at fast and
       70 C, and a narrow one leaves the plate 9 to 26% short.
     - blocks density at slow or switch_leakage
     - refp switches are PMOS, on at 0 V and held off at the boosted level. Boosted NMOS only
       for refn, vcm, the input and the stack.
     - ``switch_leakage`` row (every booster-driven switch of integrator1); own row
       ``refp_plate_error`` from the integrator bench at slow
   * - 2
     - Nothing sets the integrators' common mode. Returning the stacks to vss, it decays as
       0.3 x 0.97^n, and floating it drifts with leakage.
     - blocks density
     - vcm port on both integrators, a bench reference at vdd/4 through 1 kOhm, where the
       stacks and Cs2 return
     - modulator bench prints ``cm1_mv`` and ``cm2_mv``; own rows ``common_mode_1`` and
       ``common_mode_2`` at every corner
   * - 3
     - At a vdd/2 common mode the preamplifier has no overdrive at slow, so the dynamic
       discharge can take 50 to 240 ns before the latch.
     - risks comparator_decision
     - vcm = vdd/4 and PMOS input pairs
     - comparator bench at slow, inputs at vcm on the integrator capacitors;
       ``comparator_decision`` row
   * - 4
     - A gate-delay non-overlap gap spreads 10 to 25 times from fast to slow, leaving the DAC
       5 time constants at slow.
     - risks density at slow
     - gap made by feedback from the boosted gates, slow budget of 300 ns gap, 500 ns decision,
       40 ns gating and a DAC time constant of 150 ns or less
     - doubler bench prints ``gap_ns`` at each corner; own row ``refp_plate_error``
   * - 5
     - DAC gated by the held SR latch. On a flip the plate swings a full vdd after the decision,
       and while the StrongARM resets a latch can assert q and qb together and short refp to
       refn.
     - degrades margin, risks a short
     - the DAC closes only on valid (the StrongARM outputs differ), with break-before-make in
       phases
     - modulator bench density and power; doubler bench with q toggling
   * - 6
     - The agreement row can't see the coefficients that set SNDR. p1 from 0.97 to 0.94 moves
       the density by 0.0015 and the SNDR from 65.2 to 57.1 dB.
     - risks the SNDR row
     - own row on the rms ripple of v1, model against transistors, within 10%
     - not built yet (model and agreement bench), listed in ``signoff/pending``
   * - 7
     - comparator_mismatch can pass a comparator that decides wrongly, because a failed measure
       keeps its old value and the offset search's may_fail hides it.
     - risks a false pass
     - separate measures for each polarity outside may_fail, sentinels, wrong decisions from
       the SR latch state at the end of phase 1
     - comparator_mismatch bench. The planted fault ``comparator_input_offset`` failed
       ``comparator_mismatch_errors`` while the comparator was simulated from its schematic.
       Since the comparator is drawn, the benches run its extracted netlist and the same
       schematic slip is caught by LVS instead, so no planted fault reaches the mismatch bench
       now (``fault_comparator_mismatch`` in ``signoff/pending``).
   * - 8
     - The doubler bench passes a dead doubler: counting to its own settled level, with q static,
       or with a looped measure.
     - risks a false pass
     - start-up counted to an absolute 1.7 vdd with a sentinel, q toggling then held, a measure
       for each doubler
     - doubler bench; own row ``doubler_level`` at every corner
   * - 9
     - The level shifter is never run at 0.55 V analog with 1.32 V logic, where its NMOS must
       overpower a stronger PMOS.
     - risks a dead output path
     - level_shifter bench loaded by a decimator input
     - own row ``level_shifter_delay`` at vdd_logic 1.08 and 1.32 V at every corner
   * - 10
     - CI time. A 576-cycle transient with 200 PSP devices takes 7 to 17 CPU minutes, and six
       such runs with fault reruns pass 120 minutes on 2 cores.
     - risks the CI limit
     - 64 settling and 256 counted cycles, faults on short benches, ``minutes`` on long
       benches
     - CPU times and CI wall time recorded in the README
   * - 11
     - The kT/C line contradicted the plan's own numbers (18 dB, not 25 dB, under the
       quantisation noise), and C1 was given as 6 pF instead of 4.85 pF.
     - degrades margin (0.1 dB)
     - line set at 15 dB or more, C1 corrected
     - not built yet (the model prints kT/C and quantisation noise apart), listed in
       ``signoff/pending``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With p1 = 0.97, p2 = 0.95 and a = 1, a small DC input next to zero lets an alternating
       bitstream sustain itself, so the density stays at exactly 0.5 for inputs within about
       0.7% of full scale. We iterated the plan's loop equations in a short Python loop outside
       the project (20,000 cycles, no noise): +0.5% of full scale gave a density of 0.5000
       where 0.5025 is expected, and a = 0.1 gave 0.5025. The case holds.
     - loses small sensor signals
     - choose a, p1 and p2 with the model, from a fine DC sweep through zero as well as SNDR,
       and hold the sweep as a model row
     - not built yet (model), listed in ``signoff/pending`` as ``model_dc_sweep``
   * - 2
     - No clock edge was defined for passing the bit to the decimator. If it samples on the
       edge that starts phase 1, a bit that changes just after that edge and a delayed
       decimator clock can add a sample to every run of ones.
     - risks the decimator output
     - phase 1 is clk high, the bit settles during phase 1 and holds until the next decision,
       and the decimator samples it on the falling clk edge that ends phase 1. The flow's
       input delays come from the measured gap, decision and shifter delays.
     - the level shifter delay row; the decimator and its flow are not built yet
       (``decimator``, ``decimator_flow`` in ``signoff/pending``)
   * - 3
     - Only ph1b and ph2b returned to the phase generator, so phase 2 could start while a
       refp PMOS was still on, tying a stack node to refp during charge sharing.
     - corrupts the sampled charge, hidden inside the density limits
     - the DAC gates fall with ph1e, all four boosted DAC gates return to phases, and ph1
       falls and ph2 rises only once every DAC switch is off
     - doubler bench prints ``dac_overlap_ns`` (time with ph2b on while a DAC switch is on),
       own row ``dac_overlap`` at every corner
   * - 4
     - With two input pairs, a test voltage on both pairs doubles the overdrive at the summing
       input, so the offset search reads half the offset and the decision row is run at twice
       its overdrive.
     - risks false passes of the comparator rows
     - overdrive, offset and noise are defined at the summing input. The benches drive
       in2p/in2n only, with in1p and in1n both at vcm. The model must use the same definition.
     - comparator and comparator_mismatch benches

Review of the first cut
-----------------------

The first cut converted at every corner on the schematic. Reading it against its own benches
found three faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With a = 1 the loop filter's zero sits at p2 - (1 - p2)/a = 0.90, next to the second
       pole, so the loop acts as a first-order one. On the loop equations the density stays
       at 0.5 for DC inputs of +0.1% to +0.4% of full scale, and the -6 dBFS tone with 3 mV of
       offset and 1 mV of noise gives about 65 dB.
     - loses small sensor signals, degrades SNDR
     - a = 0.2 from the sweep of the real-number model (Loop weight, Choice), set by finger
       count in the comparator: the v2 pair has five fingers of the v1 pair's device
     - ``make loop-sweep``; own rows ``comparator_weight``, ``comparator_weight_full``,
       ``comparator_weight_cm_up`` and ``comparator_weight_cm_down``
   * - 2
     - The modulator instantiated all seven doublers at the default 14 um pump, while the
       doubler and switch leakage benches used 14 to 18 um, so the doubler rows were met by a
       circuit that the modulator did not contain.
     - risks a false pass
     - one pump size for each doubler, set once in ``circuit/modulator.sp``, in a ``clocking``
       subcircuit that the doubler bench instantiates as it stands. The switch leakage bench
       takes the same parameters.
     - doubler bench (``doubler_boost``, ``doubler_peak``, ``doubler_startup``,
       ``doubler_level``, ``dac_overlap``); ``switch_leakage``
   * - 3
     - The modulator bench took 29 to 38 CPU minutes a corner, 47 to 55 under load, and CI
       needed 141 CPU minutes. The agreement bench will run the transistors again at every
       corner.
     - blocks the CI budget
     - equilibrium start, 8 settling cycles instead of 64, trtol 25. The aim of 10 CPU minutes
       a corner is not reached (Modulator bench run time and solver failures, Fix).
     - the modulator bench prints ``cpu_s_per_cycle``; README run-time table;
       ``modulator_run_time`` in ``signoff/pending``

Review of the loop-weight change
--------------------------------

A reading of the revised plan, with the loop equations worked in a short script, gave five
findings, numbered on from the second review's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - With separate tails in weak inversion at slow, a halves for every 21 mV between the
       integrators' common modes. At a = 0.1 a 16 mV split reaches 56 dB. v1 swings 50 to
       95 mV, past the weak pair's linear range.
     - risks sndr and the ripple row
     - a = 0.2 (56 dB held down to a = 0.06); the common modes within 15 mV of each other; the
       weight measured at that split and at full v1 swing
     - own rows ``common_mode_split`` (modulator bench, every corner) and the four comparator
       weight rows. The model bench measures a at the common modes that the integrator bench
       settles to and at 90 mV of v1, at every corner.
   * - 13
     - At a = 0.1 the model and a slightly different loop differ by up to two counts in 256,
       and at 128 counted cycles 15% of draws exceed the agreement limit.
     - risks agreement
     - a = 0.2, where 99.9% of 256-cycle windows lie within one count; 256 counted cycles kept
     - ``make loop-sweep``; the modulator and agreement benches count 256 cycles; row
       ``agreement`` at every corner
   * - 14
     - The modulator run took 29 to 38 CPU minutes, and CI would run it six times with the
       agreement bench.
     - blocks the CI budget
     - as case 3 of the review of the first cut. The agreement bench takes -0.15 full scale,
       so that its run adds a second point of the transfer. CI runs the transistors six times
       and is over its budget.
     - the modulator bench prints ``cpu_s_per_cycle`` and the agreement bench
       ``transistor_cpu_s_per_cycle``; README run-time table; ``modulator_run_time`` and
       ``ci_cpu_budget`` in ``signoff/pending``
   * - 15
     - A stack middle node released alone starts phase 2 at vcm + vin - refp, -0.33 V at
       0.65 V with -0.5 full scale, which would put 1.65 V across a boosted gate, and no row
       saw the gate-to-terminal voltage of a boosted device.
     - degrades margin (oxide)
     - the three stack switches close together, which keeps the node near (vcm + v1)/2
     - gate stress bench at +-0.5 full scale, 0.65 V, fast, 0 C: own rows ``gate_stress``
       (1.32 V at most) and ``stack_middle_low`` (0 mV at least)
   * - 16
     - The DC gain from input to summing node falls from 7.1 at a = 1 to 3.9 at a = 0.1, so
       the loop feels comparator offset and noise about twice as much.
     - degrades margin
     - summing-input offset sigma budgeted at 8 mV; noise estimated from .noise
     - own rows ``comparator_offset_budget`` (30 samples at slow), ``comparator_noise`` and
       ``model_noise_margin`` (the model's SNDR at three times the noise estimate, every corner)

Review of the model, the agreement bench and the decimator
----------------------------------------------------------

Building the characteriser, the agreement bench and the decimator gave these findings, numbered
on. The tt figures are from ``signoff sim signoff/bazel.toml model --corner tt`` and the
agreement bench at tt during this work, on the extracted integrator1 and comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - The comparator weight follows the split of the integrators' common modes, so the weight
       bench's cases at +20 mV on both pairs are not the loop's weight. At tt they give 0.178,
       and 0.189 at the +19.9 and +25.4 mV that the integrator bench settles to.
     - risks agreement and sndr
     - the characteriser takes both common modes from the integrator bench at the same corner
       and measures the weight there, at 20 mV and at 90 mV of v1
     - model and agreement benches, which print ``a``, ``a_full``, ``cm1_mv`` and ``cm2_mv``;
       rows ``sndr`` and ``agreement``
   * - 18
     - A slip in Cs2 is seen by no specification row. Cs2 at 100 fF moves p2 from 0.949 to
       0.904 and the loop filter's zero from 0.68 to 0.38, while the model's SNDR falls by
       1.5 dB, its density at +0.25 full scale stays within 0.0002 and v1 swings 14% more.
     - degrades margin
     - own row on the zero, p2 - (1 - p2)/a, held to 0.45 to 0.78, the weights 0.1 to 0.3 at
       which the loop-weight sweep gives 70 dB or more
     - own row ``loop_zero``; planted fault ``integrator2_cs2``
   * - 19
     - The model's switch leakage is the worst switch's leakage on one side of C1 for a whole
       period, a bound. At fast, 0.32 nA gives 0.28 mV a cycle, while the transistors' two
       sides leak alike. With the tt parameters at 0.65 V, 0.26 mV a cycle moves the model's
       count at -0.15 full scale from 107 to 108 in 256 (model/testbench.sv in Icarus, 8
       settling and 256 counted cycles, as the agreement bench runs it).
     - risks agreement at fast
     - kept as a bound, since it only shifts the density, and printed by both benches
       (``leak_uv``)
     - row ``agreement`` at fast
   * - 20
     - The weight at full v1 swing hardly matters: the comparator turns where v2 + a v1 is
       near zero, and v2 stays within a few mV, so beyond 20 mV of v1 the sign of v1 decides.
       The model with its default loop and no noise gives the same 65,536-bit stream at
       +0.25 full scale with a_full = 0.3 as with a_full = a = 0.2, and with the -6 dBFS tone
       72.6 dB against 73.2 dB (model/testbench.sv in Icarus, 4096 settling cycles, and
       scripts/sndr.py).
     - none
     - the model carries both weights as measured, piecewise linear in v1
     - model bench (``a``, ``a_full``)
   * - 21
     - After a reset, the first three output words of the decimator still hold bits from
       before the release in their windows.
     - blocks decimator_reset
     - valid stays low for the first three words after the synchronised release
     - decimator bench: ``decimator_reset`` and a second decimator fed the inverted stream
       before the release, whose words must equal the first one's
   * - 22
     - The drawn comparator's latch outputs were coupled unequally by their gate stubs: setb
       had 0.51 fF to clkb where resetb had 0.40 fF, and resetb 0.17 fF to reset where setb
       had 0.04 fF to set. The extracted comparator read -1.1 mV of offset at fast and made no
       1 mV decision at ff, 0.65 V, 70 C with wcs passives.
     - misses a row at a crossing
     - the SR latch and valid devices drawn as mirrored pairs, the clock devices at the row ends
       and equal stubs for setb and resetb: offset -0.07 to 0 mV at every corner. Withdrawn
       once when runs of the whole modulator stopped on refp, and restored when that stop was
       traced to the PSP model (finding 25)
     - ``make crossings`` on commit bc08718: 8.65 ns at fast_wcs
   * - 23
     - A Cs that sampled refn floats between the fall of ph1e and the fall of ph1, so the
       input switch's charge kicks both its plates about 30 mV below ground while the refp
       PMOS on that plate is held off near 2 vdd: 1.3201 V gate to drain at ff, 0.65 V, 0 C
       with wcs passives.
     - misses a row at a crossing
     - 3 um precharge devices in the dacpp and dacpn doublers hold the refp gates a few percent
       under 2 vdd. Longer devices gain nothing, because the ph2 doubler's level shifter then
       sets the row, and they cost held level. Withdrawn once with 6 um devices, like finding 22
     - row ``gate_stress`` at fast and 0 C; ``make crossings`` on commit bc08718: 1.3086 V at
       fast_wcs and 0 C

Review of the drawn core
------------------------

The landing with integrator1 and the comparator drawn was read as a designer reads it
(netlists, the extracted integrator1, the model and the benches), and its stopped transistor
runs were reproduced. The findings are numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - The agreement row names +0.25 full scale, but its bench ran the transistors again at
       -0.15 full scale. On the loop equations with the tt parameters, a model without the
       input and reference gain split differs from one with it by about one count at -0.15 and
       by three at +0.25, so the row as run could not see the split.
     - risks a false pass
     - the modulator bench runs the deck at +0.25 full scale, characterises the model at the
       corner and runs it on the same input, cycles and start: one transistor run a corner for
       density, power and agreement, three runs in CI instead of six. -0.15 full scale stays as
       ``make transfer`` for the datasheet's plot
     - rows ``agreement`` and ``ripple_agreement`` at every corner (``modulator.density_error``,
       ``modulator.ripple_error_pct``)
   * - 25
     - Transistor runs stopped with "timestep too small ... trouble with node refp". refp was
       not at fault: a Newton iterate far outside the physical range made the kit's PSP model
       take the square root of a negative number (trapped in psp103.osdi), and every later
       iterate was NaN. With KLU, both slow decks tried still stopped at trtol 25, and one of
       them at trtol 15.
     - blocks the transistor rows at slow
     - KLU in every transient deck. The modulator deck adds trtol 15 and a 1 TOhm node shunt
       and runs a stopped transient once more at trtol 7; the comparator searches run a stopped
       step once more with the trapezoidal rule. The kit's model is not patched
     - the note Transistor runs stopped on refp (its trial table); modulator bench at every
       corner, which prints ``solver_retries``
   * - 26
     - The extracted integrator1's input stacking gain exceeded its reference gain by 8.8% (1.081
       to 1.096 over the corners): strays on the stack middle node charged to the reference,
       and to the input on the middle node and on C1. The density at +0.25 full scale sat one
       count from its limit, and the gain error grows toward the ends of the range. A
       reference-only charge at vdd/2 released near vdd/4 would have lifted cm1 by 16 to 19 mV.
     - degrades margin (accuracy)
     - Cr of 10.8 fF a side between a new node and the side's own a plate. In phase 1 the node
       takes the other side's reference, in phase 2 it joins C1, so the charge has the
       reference's sign and none in common mode
     - rows ``stack_gain_ratio`` and ``loop_gain_ratio``, 0.98 to 1.02, in
       ``signoff/integrator1.toml``; own row ``density_centre``; rows ``common_mode_1``,
       ``common_mode_2`` and ``common_mode_split``
   * - 27
     - The integrator bench's gain estimate maps v1 after phase 1 to v1 after phase 2, so a
       plate that kicks C1 in phase 1 and takes the kick back in phase 2 reads as gain. The
       drawn part read 1.088 on that estimate and 1.106 from one phase 2 to the next, which is
       what the loop sees.
     - risks a false reading
     - the bench also prints the cycle-to-cycle ratio. The model keeps the phase 1 to phase 2
       gains, about 1% above the cycle-to-cycle ones, which the agreement row covers
     - own row ``loop_gain_ratio``
   * - 28
     - The crossings were cleared before integrator1 and the doublers changed, so they described
       superseded blocks.
     - risks a false pass
     - ``make crossings`` rerun after the gain match and both restored mends
     - ``make crossings`` on commit bc08718, every row met (the note Crossings of the
       specification's ranges)
   * - 29
     - The model's SNDR was one noise draw, the best of seeds 1 to 8 by about 3 dB. The tone
       streams' density of 0.50021 at tt would also cap the SNDR near 63 dB if its DC were
       counted as noise.
     - figure overstated by up to 3 dB
     - sndr_db and the figure at three times the noise are the lowest of seeds 1 to 8, with the
       mean printed beside them. Only bins 0 and 1, where a periodic Hann window puts DC, are
       left out, and the offset is printed apart (``offset_pct``)
     - rows ``sndr`` and ``model_noise_margin``
   * - 30
     - The bench references reached the modulator through 1 kOhm with a few fF of wire, a 5 ps
       time constant that no bonded reference has.
     - degrades fidelity
     - 2 pF of pad and ESD capacitance on refp, refn and vcm in every bench that feeds them
     - modulator, integrator, integrator1, gate stress and doubler benches
   * - 31
     - At slow, the modulator deck's trtol of 25 read the rms of v1 11 to 18% above what trtol 7
       and trtol 15 give (19.29 mV), while the density stayed within a count.
     - risks ``ripple_agreement``
     - trtol 15
     - row ``ripple_agreement``; the trial table in the note Transistor runs stopped on refp
   * - 32
     - The characteriser took the comparator weight at common modes that the integrator bench
       extrapolated node by node from a 48-cycle run. The two common modes settle together,
       so at slow cm2 read +23.4 mV where a 200-cycle run settles near +20.5 mV, the weight
       read 0.212 instead of 0.197, and the model's dead zone at slow read 0.45% in the CI
       run of commit aa7ade5.
     - fails ``model_dead_zone``
     - the characteriser fits the joint cycle map of both common modes and takes its fixed
       point, within 0.5 mV of the 200-cycle run at slow and fast
     - row ``model_dead_zone``; tests of the fit in ``tests/test_characterise.py``; the note
       Integrators' common modes taken from a one-exponential extrapolation
   * - 33
     - The datasheet held every device to 1.32 V. The 1.2 V level shifters' xb dips below
       ground on falling input edges, exceeding it at vdd_logic 1.2 V or more.
     - false claim
     - datasheet narrowed; no requirement covers them
     - none
   * - 34
     - integrator1's cap_cmim lower plates, 15.34 um wide, stood 0.26 um apart along 16.69 um,
       under the 0.6 um of M5.f, in 56 places. The kit's KLayout deck reported none of them.
     - breaks a kit rule
     - column pitch 15.95 um (0.61 um between plates); Cr resized to 10.8 fF for the gain
       ratios
     - ``make wide-spacing`` (``scripts/wide_spacing.py`` and its tests); rows
       ``stack_gain_ratio`` and ``loop_gain_ratio``; the note integrator1's Metal5 plates
       under the wide-line space
