Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked through as a concrete
case, and the plan was fixed before the blocks were designed. Cases C1 and C2 came
from a second reading of the plan, and nothing was simulated for them. The last
column says which test or run covers each finding, and says so where a row that
covers it is still open. A "signoff" run is ``signoff run signoff/rumle.toml`` in
CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - critical
     - The ten decisions carry the same comparator noise as the repeats, and a
       binary search has no redundancy. About a third of conversions then end
       with the residue beyond 0.5 LSB. A table bounded to 0.5 LSB gives 0.34 LSB
       rms of estimate error at 0.6 LSB noise (58.6 dB).
     - The table is bounded to R = 0.8 LSB. Comparator noise is held near
       0.52 LSB at fast_hot, where the model keeps 61 dB.
     - Covered now: ``tests/test_behaviour.py`` runs a behavioural SAR with noise
       on all 26 comparisons (0.21 LSB rms at 0.52 LSB noise, and the 0.8 LSB
       bound beats 0.5 LSB at 0.6 LSB noise). ``tests/test_table.py`` checks that
       the table is antisymmetric and ends at the bound: entry 0 is +16R and
       entry 16 is -16R, with the sign that R2 fixed. ``make records`` runs the
       model over 20 seeds at tt with the noise forced and the table fixed:
       63.8, 64.4, 62.4 and 60.6 dB at 0.30, 0.40, 0.52 and 0.60 LSB, so the
       0.52 LSB ceiling holds 61 dB and 0.60 LSB does not.
   * - R2
     - major
     - The reference subtracts the estimate of DAC minus input, while the count of
       input-higher decisions measures input minus DAC. With the sign crossed, a
       0.3 LSB residue reads 0.6 LSB wrong.
     - The residue is DAC minus input, T(n) falls as n rises, and
       DOUT = 16 D + 8 - T(n) + errors. The test-mode pair difference is the
       N-side test minus the P-side test.
     - Covered now: ``tests/test_ctrl.py`` runs the controller RTL in Icarus and
       checks that 12 ones after code 300 give 16 D + 8 + 4, above 8 ones, and
       that noise-free conversions of a behavioural DAC track the input within
       0.85 LSB. In test mode the same bench plants +2 units on each half of
       C8 of the P side, and the pair (N-side minus P-side) reads +2 LSB.
       ``tests/test_tester.py`` checks that a C8 pair of 2 LSB gives ERR9 = +16
       and that swapping the sides gives -16.
   * - R3
     - major
     - A plain StrongARM's noise spreads about 2.2 times from slow_cold to
       fast_hot and leaves the 0.3 to 0.6 LSB window at both ends.
     - Explicit kit capacitors at the integrating nodes and a capacitor tail.
     - comparator_noise at the three corners in signoff, on the extracted
       core: 0.314 to 0.331 LSB, a spread of 1.05. The crossings are ``make
       crossings``, outside CI, in the datasheet. The fix that held is a slow
       EVAL ramp (R11), not the integrating-node capacitors. The noise sits
       under the window's 0.33 LSB floor at slow_cold and fast_hot, which
       comparator_window keeps open (R11).
   * - R4
     - major
     - In power-down the controller stays powered and leaks about 2.6 uA at
       ff and 125 C.
     - The power cell has a high-threshold header on the controller rail, output
       clamps, PD gates at every analog block, and a delayed reset at release.
     - powerdown_current at fast_hot with CLK running in signoff (0.043 uA),
       with the controller as its netlist routed by the stock flow on
       sky130hd (its 1004 logic cells) behind the header, and the wake
       row for the first conversion after release. The logic bench asserts PD
       in every cycle of a conversion and checks the outputs and the first
       conversion after release.
   * - R5
     - major
     - The DAC driver's PMOS has only VREF of gate drive. At slow_cold with 45%
       duty the C8 step could leave 1.4 LSB on the top plate.
     - A 65 ns settling budget, a C8 driver of 2.5 kohm or less, an idle cycle
       after the test swap, and DC inputs at plus and minus 255.7 LSB.
     - Covered now: the settling bench (C8 both ways and the 512-unit test swap
       at slow_cold with 45% duty, own row dac_settling) and dc_linearity at the
       255.7 LSB inputs. The controller gives the swap four idle cycles (7 to
       10) before the search, and the agree bench runs a C8 pair and a C4 pair
       on the transistors against the model (own row test_agreement).
   * - R6
     - major
     - The table's bias for a fixed residue and the errors of the search halves
       repeat in every measurement of a capacitor, so averaging does not remove
       them.
     - The tester steps a shared input dither over 4 LSB between pairs.
     - model_calibration at every corner in signoff (0.12 LSB at worst over 20
       seeds), and ``make records`` at slow_cold with the noise forced to
       0.30 LSB (0.12 LSB).
   * - R7
     - major
     - Noise-free transistor runs put every count at 0 or 16, so a quantised
       agreement figure reads only 0, 1 or 2 LSB.
     - The agree bench compares code plus residue, and the DC inputs leave the
       final residue 0.2 LSB from a decision level.
     - model_agreement in signoff, from the agree bench, which compares code
       plus the residue read on TOPP and TOPN. ``tests/test_agree.py`` checks
       that an injected 0.4 LSB offset reads 0.4 and that a garbled waveform or
       model log fails.
   * - R8
     - minor
     - DOUT = 16 D - T leaves out the dummy's half LSB, so a valid input at code
       0 clips and an input above full scale reads 16376 with OVR low.
     - DOUT = 16 D + 8 - T(n) + errors, and OVR also when D is 0 or 1023 with
       every repeat agreeing.
     - logic_bench in signoff: the controller bench on the model runs D = 0
       and 1023 with counts 0, 3 and 16 and error words of -128, 0 and +127,
       and inputs beyond both ends of the range. ``tests/test_ctrl.py`` runs
       the same vectors on the RTL alone.
   * - R9
     - minor
     - Full scale is 2 VREF alpha, short of the specification's 2.4 Vpp.
     - No fix is possible with top-plate sampling and a 1.2 V reference. The
       datasheet gives the measured gain.
     - The convert bench prints the gain at every corner (1.0137 to 1.0211).
       ``make records`` runs the full-scale record of ``bench/fullscale.toml``
       at fast_hot, where the gain is highest: inputs at 0.95 of half scale
       read 261 and 16123 with OVR low, and inputs at 520 LSB read 0 and
       16383 with OVR set.
   * - R10
     - minor
     - A steady test input of 21 LSB saturates the 15.5 LSB test search, so
       every error word reads 0 with no flag.
     - The tester holds the inputs near VCM, the solver rejects saturated
       searches, and the model draws a comparator offset.
     - ``tests/test_tester.py``: a 21 LSB input saturates every pair and the
       solver raises an error instead of writing words, and a saturated pair is
       rejected, not averaged. ``make records``: 20 of 20 model dies at 21 LSB
       without centring report saturation. The model draws an offset per die
       from the offset bench's sigma.
   * - C1
     - major
     - The plan puts the extracted core in one row of its own configuration
       only. With 15% more capacitance at the integrating nodes from wiring,
       a 0.31 LSB comparator at slow_cold falls to 0.29 LSB, and unequal output
       wiring adds offset, while every row still passes on the schematic core.
     - Once the core is drawn, its extracted netlist is used in the comparator,
       convert and sine benches and in the block runs that feed the model. Those
       rows stay pending on the layout until then.
     - ``signoff/rumle.toml`` simulates the core's extraction in every bench
       that instantiates it (sampler, comparator, offset, convert, sine,
       powerdown, settling, agree and the model's block runs). The case came true: the
       extracted comparator reads 0.314 to 0.331 LSB, inside comparator_noise
       but under the 0.33 LSB floor of comparator_window at slow_cold and
       fast_hot, and that row is on the pending list. The own row layout_offset
       in ``signoff/core.toml`` holds the extracted trip point within 1 mV.
   * - C2
     - major
     - Code plus residue equals the sampled input whatever the comparator
       decided, by charge conservation. A wrong eighth decision leaves the code
       2 LSB low and the residue 2 LSB high, so an agreement figure on code plus
       residue reads 0 while DOUT differs from the model by 2 LSB. A systematic
       offset hides in the same way.
     - The agreement figure adds the amount by which the transistor residue lies
       beyond plus or minus 0.5 LSB, so a wrong code counts as disagreement.
     - The agree bench adds the amount by which the transistor residue lies
       beyond 0.5 LSB. ``tests/test_agree.py`` checks that a code 1 LSB low
       with the residue 1 LSB high counts.

Review of the first converter
-----------------------------

The first converter was read in the same way, with its netlists, benches and CI
figures. Findings R11 to R19 came from that reading and from a second pass over
the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R11
     - major
     - The comparator read 0.31, 0.40 and 0.55 LSB at slow_cold, tt and
       fast_hot (spread 1.78). Layout capacitance lowers the noise, so slow_cold
       would fall under 0.3 LSB once extracted, and 0.55 LSB gives 61.6 dB with
       the table at 0.40 LSB.
     - A single-stage StrongARM with a slow EVAL ramp, so that the tail switch
       limits the pair current and the fast corner integrates about as long as
       the slow one, and a weak tail path that finishes regeneration.
     - The own row comparator_window (0.33 to 0.50 LSB) at every corner,
       beside comparator_noise, in signoff. On the extracted core it misses
       at slow_cold and fast_hot and is on the pending list.
   * - R12
     - major
     - Offset sigma of about 5.9 mV against a 15.5 LSB test search that must
       also hold the input, the dither and the errors.
     - The tester centres test mode on the offset that it measures, so the
       search needs no offset bound. The offset is still measured.
     - The offset bench, and the own row comparator_offset (sigma of 8 mismatch
       samples at tt, 15 mV or less) in signoff. ``make records`` puts every
       model die's offset at +4 sigma (38 mV): no die saturates, and the
       calibration error is 0.13 LSB.
   * - R13
     - major
     - At ff and 1.9 V the boosted devices see 1.96 V and more, above the kit's
       1.95 V for its 1.8 V devices, and nothing measured it.
     - The sampler and comparator benches print the largest VDS, VGS and body
       junction voltage of every device in the core. The switch was mended
       from 2.19 to 2.25 V down to 2.05 to 2.12 V, which is still above the
       limit.
     - The own rows switch_stress, comparator_stress and
       comparator_stress_ff_cold in signoff, on the extracted core. All three
       are on the pending list (2.04, 2.01 and 2.02 V at worst).
   * - R14
     - major
     - The crossings run left out ff hot at low supply and the passives against
       the transistors, where the first cut left the noise row.
     - A configuration outside signoff/ declares the five crossings, and
       ``make crossings`` runs each block's shortest bench at each.
     - ``make crossings``, whose table is in the datasheet.
   * - R15
     - minor
     - Three datasheet figures came from decks that were not in the
       repository.
     - The power cell has its own bench, the offset its own bench, and the
       figure of a narrower DAC driver was dropped.
     - The powercell and offset benches in signoff.
   * - R16
     - minor
     - Power counts VDDA and VREF only. The controller at 6.4 MHz is likely to
       draw more than the analog half, and no figure of merit can be stated
       without it.
     - The flow's power report at tt, with the activity of one conversion,
       gives the controller's power as an own figure, and the datasheet gives
       both figures of merit.
     - The flow bench in signoff prints controller_power_uw from a gate-level
       run of the routed netlist over one conversion, read with the typical
       Liberty and the routed parasitics: 64.2 uW at tt, thirteen times the
       analog power (4.93 uW). The datasheet states the Walden and Schreier
       figures with the analog power and with the total.
   * - R17
     - major
     - The locked corners put cap high at slow_cold and cap low at fast_hot, so
       a MIM that sets the noise widens its spread by 1.12.
     - The window is judged at the locked corners and at both passives
       crossings.
     - comparator_window in signoff, and ``make crossings`` at
       ss_cold_rc_low and ff_hot_rc_high.
   * - R18
     - major
     - Once the core is drawn, a fault in the comparator's schematic alone
       changes only LVS, and its row never moves.
     - The input-pair fault is planted in the comparator's schematic and in
       the layout script alike.
     - The faults check in signoff.
   * - R19
     - major
     - Under a layout fault only nets labelled in the top cell keep their
       names, so a probe of an inner net voids the run.
     - The layout script labels every inner net of the core with its
       hierarchical schematic name (for example ``xcmp/dp``), and the benches
       probe nets only.
     - The layout fault core_dp_stub in the faults check of
       ``signoff/core.toml``.

Review of the extracted core
----------------------------

The drawn core and the plan for test mode, the solver, the model and the
agreement were read in the same way. R20 came from the noise-free sine run on
the extracted core, and R21 and R22 from working the plan's equations and the
measured gains.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R20
     - major
     - Noise-free repeats of a residue near the threshold did not all agree in
       the sine run (9, 4 and 5 of 32 conversions at tt, slow_cold and
       fast_hot), so the repeats might not be independent trials, and a model
       with independent noise would not show it.
     - Traced with short runs: the input couples 3.0 fF onto each held top
       plate, so the residue follows 257 to 380 ppm of the input's change
       after the opening (up to 0.21 LSB over the sine's repeats). The
       comparator and SR latch show no memory (trip points ramped both ways
       agree to 0.01 mV), nothing builds up over the repeats (0.0004 LSB), and
       the decisions settle 45 ns before the registering edge at slow_cold.
       Part of the sine's disagreement is the simulator's tolerance. The model
       carries the feedthrough from its hold run and no memory.
     - Own rows comparator_memory (offset bench, hysteresis) and repeat_drift
       (convert bench, drift left after the feedthrough) at every corner in
       signoff. The model's block run prints c_feed_ff.
   * - R21
     - major
     - Test mode compares capacitors only with each other, so against the
       nominal capacitance of the reference's equation 5 a correct solver
       misses by the array's common scale error, 0.34 LSB sigma on ERR9.
     - An error word is the capacitor's deviation from its nominal share of its
       own side's array, summed over both sides, and a common scale is gain.
     - ``tests/test_tester.py``: +1% on every unit gives five zero words, and
       the share errors of planted capacitors are recovered in both orders.
       model_calibration judges the words against that share (0.12 LSB at
       worst over 20 seeds at every corner).
   * - R22
     - minor
     - At the measured gains (1.0137 to 1.0211) some of the convert bench's
       inputs leave the final residue within 0.05 LSB of a decision level, so
       a decision can flip between the model and the transistors.
     - The agree bench chooses each input from the model's gain at the corner,
       midway between two decision levels, and prints each input's distance.
     - model_agreement in signoff, and ``tests/test_agree.py`` for the chooser
       at known gains.

Review beyond the specification
-------------------------------

With every locked row met, the as-built converter was read again for the work
beyond the specification: repeats per burst, a controller at a third of its
power, and the DAC drawn. A behavioural SAR with the project's own tables,
written apart from the model, gave the figures for the other repeat counts.
R24 to R26 belong to the drawn DAC, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R23
     - major
     - The routed controller drew 64.2 uW at tt, thirteen times the analog
       half. All 82 flip-flops took every CLK edge, and the adders of the
       output sum followed the code and the count through 26 of the 32 cycles,
       though DOUT reads them once.
     - Each register group takes its clock through the kit's integrated
       clock gate, and only the cycle counter and the reset synchroniser take
       every edge. The code is read back from the DAC lines, and the output
       sum's operands are held at zero outside the last cycle. CLKC comes
       from a clock gate too. The routed controller draws 18.27 uW at tt.
     - Own row controller_power at tt (flow bench), with the figure at every
       repeat count printed beside it.
   * - R24
     - major
     - The 2 x 2 um unit holds 1.4% sigma by the kit's mismatch model, half
       the specification's 3%, and the DAC's charge is about half the
       conversion's energy. A 1 x 1 um unit would hold 2.9% at a third of the
       capacitance, but both of the kit's generators clamp cap_mim_m3_1 at
       2 um.
     - The unit stays 2 x 2 um. The analog energy is cut at the comparator
       when it is next worked.
     - Not yet: the energy split by supply and block belongs to the drawn DAC.
   * - R25
     - minor
     - The input couples about 3 fF onto each held top plate (near 320 ppm),
       and the drawn DAC's top-plate wiring can add to it.
     - An own row holds the coupling at 400 ppm or less at every corner once
       the DAC is drawn.
     - Not yet: the row comes with the drawn DAC. Today the convert bench
       reads 312 ppm at tt.
   * - R26
     - major
     - A DAC weight row of 0.1 LSB for every half is loose where test mode
       does not reach. A 0.1 LSB error on a dummy half shifts every residue by
       0.1 LSB with the sign of the tenth decision, and with the lower halves
       at that limit sixteen repeats fall to about 57 dB.
     - The drawn DAC's row takes each half's error over its own limit, 0.1 LSB
       for C8 to C4 and 0.025 LSB for C3 to C0 and the dummy, at 1 or less.
     - Not yet: the row comes with the drawn DAC.
   * - R27
     - major
     - Clock gates enabled in a list of named cycles miss edges. With no
       repeats the tenth decision is registered at the same edge as DOUT, so a
       held code puts the previous conversion's bit 0 into DOUT. DRDY in a
       group clocked once a conversion never falls, a count clocked only in
       the repeats never clears, and without the test swap's edge both tests
       of a pair read alike.
     - A group's enable is true in every cycle where its next state differs
       from its present one. With no repeats the output sum reads the live
       decision.
     - The logic bench runs the gated controller in lockstep with the ungated
       one at every count, in both modes and across power-down release
       (logic_bench in signoff, on the RTL and the routed netlist). The
       planted fault ctrl_enable_slip fails it.
   * - R28
     - minor
     - A 16 uW row is under what gating can reach (about 14 uW before any
       logic), and a gate in the path of the DAC lines takes 0.55 to 0.8 ns
       at the slow library, where their setup slack was 0.22 ns.
     - The row is 20 uW. The controller's output budget grows from 4 to 8 ns
       of the DAC's settling time.
     - controller_power and the four slacks (flow bench); dac_settling at
       slow_cold with the steps 8 ns after the edge (settling bench, 4.3e-5 LSB).
   * - R29
     - minor
     - The mode rows hold only up to about 0.38 LSB of comparator noise. With
       no repeats the error is about the square root of 1/12 plus the noise
       squared, 8 repeats lose about 3 dB from 16, and at 48 repeats the fixed
       table scales each estimate by its nominal noise over the true one.
     - None. The locked floor at the coldest crossing sets 0.41 to 0.52 LSB
       at the corners, so the rows at no repeats and at 48 repeats stay
       open.
     - Own rows model_sndr_none, model_sndr_8 and model_sndr_48 at every
       corner (model bench). With the noise forced to 0.40 LSB, the
       noise_040 record of ``make records`` reads 55.79, 62.18, 64.41 and 66.91 dB with none, 8, 16 and 48 repeats, so the 48-repeat row is the first to go.
   * - R30
     - major
     - The noise estimate's window ended while the input pair was still fully
       sensitive, reading 1.2 to 2.0 times the noise; the comparator lay under
       0.3 LSB.
     - Impulse-sensitivity estimate; cross-driven devices.
     - comparator_noise (comparator bench), ``make crossings``.
