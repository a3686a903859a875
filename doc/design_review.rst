Design review
=============

The block plan was reviewed before design by reading and hand calculation from
the PDK's device cards. Each row below is a fault that the review could show with
a concrete failing case, the change made to the plan, and the bench or row that
now covers it. A row whose cover is not built yet says so, and the item is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A vcasc made as vcc - I*R with a transistor sink puts 1.9-2.15 V across the
       sink in operation. With ibias absent, late or removed first, a mirror tail in
       the preamp reaches 1.8-2.4 V and the DAC units 1.4-1.7 V. The planned ramp
       moved every supply and ibias together, the one benign order.
     - serious
     - vcasc and vcm_in come from rppd networks with no transistor to vss, the
       preamp has a resistor tail, the tail node has a bleed, and the power bench
       ramps up and down with ibias together, absent, late and removed first.
     - ``power`` bench at every corner, row ``vce_power_up``.
   * - With hbt wcs at 0 C, V_BE is 0.91-0.95 V, and at zero input the output
       pair's bases sit I_P*R_P/2 lower than at full imbalance. The DAC was left
       0.18-0.26 V at slow_cold.
     - serious
     - Device densities stated for every group, I*R_E = 0.15 V, I_P*R_P 0.31-0.40 V,
       40 mV DAC degeneration, and the headroom recomputed per corner at zero input.
     - ``dac_vce_min_v`` printed by the ``ac`` bench (zero input) and by the
       ``thd`` and ``eye`` benches at slow_cold.
   * - With the cascode emitters fixed at vcc - 1.33 V, the input pair keeps 0.22 V
       at fast_hot.
     - serious
     - vcasc = vcc - k*V_BE with k about 0.45, so the emitters sit near vcc - 1.28 V
       and the input pair and conducting cascode share 0.80 V at fast_hot.
     - ``vce_peak_v`` and ``dac_vce_min_v`` of the ``trim`` and ``eye`` benches at
       fast_hot.
   * - A fixed I_P from ibias into rppd R_P spreads I_P*R_P by +-10%: followers at
       1.40-1.45 V static at slow_cold, steering down to 99.3% at fast_hot.
     - serious
     - rppd tail resistor, so I_P*R_P tracks the sheet resistance; the steering
       residue sits inside the trim loop.
     - Rows ``vce_eye`` and ``vce_thd``; ``off_side_drop_mv`` (unsteered current plus the sense divider's current, on 50 ohm) printed by the ``model``
       bench at code 16.
   * - Both comparator inputs at vcc/2 = 1.19-1.31 V in trim, above vdd, and sn at
       1.56-1.69 V in run mode, over the 1.6 V limit of the lv MOS.
     - serious
     - NMOS-input StrongARM behind a resistively loaded NMOS preamplifier, the vref
       end of the sn leg switched to vss outside the search with a matched dummy in the
       sp leg, both inputs at most 1.35 V.
     - ``mos_vmax_v`` printed by every transient bench; the ``offset`` bench at the
       in-circuit common mode and source impedance.
   * - A mismatch row with no corners runs at tt alone, so the offset at slow_cold
       (1.14 V supply, inputs above vdd) is never measured.
     - serious
     - The offset row lists all five corners.
     - Row ``comparator_offset``.
   * - The trim budget at slow_hot came to -5.4 to -6.4%: a 1.44% step, divider
       mismatch multiplied by V(outp)/0.75, 0.6 LSB of step mismatch and 50 uA in
       the vref leg.
     - serious
     - vref = 0.755 V centres the quantisation, every DAC unit is its own instance,
       divider legs of at least 1600 um^2, a 10 ohm vref source, a budget of +-4.5%.
     - Rows ``swing_low``, ``swing_high``, ``swing_low_mismatch`` and
       ``swing_high_mismatch``.
   * - Bits built as single scaled instances give a 15 to 16 step sigma near
       0.5 LSB, and no CI row would notice a non-monotonic DAC.
     - serious
     - A DC bench sweeps the 32 codes with the divider and emulates the search,
       30 fixed seeds at every corner.
     - ``dac`` bench: rows ``swing_low_mismatch`` and ``swing_high_mismatch``;
       ``worst_step_lsb`` printed by the ``model`` bench from its whole-path sweep.
   * - A DC-coupled bench source at vcc - 0.25 V through 25 ohm sets 84% of the pin
       common mode, so an open vcm_in passes every row.
     - serious
     - vcm_in from an rppd divider with MIM; the bench sources float in common mode
       (1 Mohm to vss).
     - ``pin_cm_v`` printed by the ``ac``, ``thd`` and ``eye`` benches.
   * - A model fitted from the same 32-code sweep that it is compared with agrees by
       construction, and would pass a DAC bit of 7 units instead of 8.
     - serious
     - Model parameters from block benches, compared with a separate whole-path run.
     - Rows ``model_swing`` and ``model_step`` (the model carries the designed bit
       weights); planted fault ``dac_bit4_unit``, one bit-4 unit drawn off its switch.
   * - The kit's rppd model lumps half of a body's capacitance at each end, so a
       1600 um^2 divider leg puts 60-75 fF on outp or outn.
     - serious
     - Each leg is split so that the segment touching the output adds at most 5 fF.
     - Row ``bandwidth`` at slow_hot.
   * - A 90-unit mirror at beta = 285 gives 13.6 mA at code 31 at slow_hot, where the
       search needs 13.8-17.0 mA, and a one-instance reference is 3.4% off at 1 sigma.
     - serious
     - Base-current compensation without a transistor across the supply, a reference
       of at least 8 unit instances, the range checked at 3 sigma.
     - Row ``swing_untrimmed``, the ``dac`` bench's mismatch rows, and the trim codes
       printed by the ``trim`` bench at fast_cold and slow_hot.
   * - The ac bench ran at code 16, 11% more current than slow_hot trims to.
     - minor
     - The bench searches the code first.
     - ``ac`` bench (``code`` printed).
   * - The THD drive was sized for 15 dB of gain; the path has about 19 dB.
     - minor
     - The drive is found by a search for 1.0 Vpp,d in the bench.
     - ``thd`` bench (``output_vppd`` printed).
   * - The cascode base current (33-38 uA at slow_cold) shifts vcasc.
     - minor
     - Part of the cascode bias design and its bench figure.
     - ``vce_peak_v`` of the ``trim`` bench at slow_cold.
   * - A DAC unit switched on during the search is 1-2 K colder for about 5 ns, worth
       up to 0.2% at the MSB decision.
     - minor
     - Two clocks per bit are allowed if the trim bench shows more.
     - ``trim`` bench, rows ``swing_low`` and ``swing_high``.
   * - The run-time estimate left out faults, layout checks and extracted netlists.
     - minor
     - Recounted, with faults aimed at short benches.
     - CI wall time recorded in the README.
   * - The preamp pole at slow_hot and the follower output impedance were counted
       with typical values.
     - minor
     - Recounted with wcs values.
     - Row ``bandwidth`` at slow_hot.
   * - The layout plan sized vcc and vss for 18 mA, the output stage alone, while the
       core also carries both followers and the cascode bias, about 36 mA at code 31.
       A 9 um Metal2 strap would run at 4 mA/um against the 2 mA/um of the LEF.
     - serious
     - vcc and vss sized for 40 mA, and the followers return on their own branch.
     - Current-density table in the layout note, printed by ``make layout-estimates``
       from the layout script's own widths and cut counts.
   * - The helper loop crosses over near 0.6 GHz, a drawn array adds capacitance at
       refc and on the bias line, and its bench instantiated the schematic tail_dac
       with the tail held by an ideal source, so no extracted capacitance reached the
       locked 10% row.
     - serious
     - refc kept short beside the reference units with the long run on ibias, and the
       helper bench driven through the whole driver's pins. Run that way, the real
       tail node Miller-multiplies the units' C_mu on the bias line and the overshoot
       was 21% at tt, so the gate capacitor went from 0.6 to 1.35 pF.
     - Row ``helper_stability`` on the extracted core at every corner.
   * - At slow_hot a 2 mV spread in the DAC's vss return moves a unit by about 2.4%,
       and 0.25 ohm between the back-termination paths takes the trim budget past
       5%. Extraction is capacitance only, so no simulation sees either term.
     - serious
     - Bit-group returns within 0.5 mV of the reference's, back-termination paths
       within 0.05 ohm of each other, both terms in the budget (+-4.65%).
     - Estimates from ``make layout-estimates`` in the layout note, and the swing
       rows on the extracted core.
   * - A single Nx=10 cascode carries 1.53 mA an emitter at tt and 1.83 mA at code
       31, at V_CE 0.43-0.55 V, against the kit cell's 1.5 mA an emitter at 0.5 V.
     - serious
     - Two Nx=10 cascodes a side. Two Nx=8 carried the first bit after a balanced
       input at 99.9% of the rating at fast_hot.
     - Rows ``ic_rating_trim``, ``ic_rating_thd``, ``ic_rating_eye`` and
       ``ic_rating_power``.
   * - The post scripts find the DAC by the instance path xdut.xdac, which an
       extracted core does not have.
     - minor
     - Devices are found by model and nets, the DAC units as the npn13G2 that share
       the tail as collector.
     - The post scripts' tests, on a flat stand-in core with extracted net names.
   * - The preamplifier's 6 um rppd loads and tail carry about 7.3 mA at the fast
       corners, over the cell's 1.2 mA per um.
     - minor
     - Widened to 9 um at the same resistance.
     - Row ``resistor_current``, every resistor at every corner.
   * - The input pair at the hot corners and the DAC at slow_cold sit below the model
       card's 0.4 V floor.
     - minor
     - The DAC figure now counts conducting units only. It stays near 0.33 V, and a
       unit's current moved about 0.2% between 0.3 V and 0.6 V. The input pair
       gained about 0.05 V from the larger cascodes and sits at 0.46-0.47 V at the
       hot corners.
     - Row ``dac_compliance``; ``dac_vce_min_v`` printed by every transient bench.
   * - Each code line carries 0.08 to 0.92 pF of switch gates and extracted wire,
       but the flow drove it with a minimum buffer against a 0.02 pF constraint
       (-2.76 ns of setup slack at the slow corner with the real load), and the
       trim bench's ideal 50 ps bridge hid it. With the kit's buffer at transistor
       level, code4 crossed 50% 3.8 ns after the clock edge at slow_cold, so a
       trial of code 8 was judged as code 24.
     - serious
     - The flow's top instantiates kit buffers sized for each line at the slow
       corner (buf_16 on code4 and code3 down to buf_2 on code0, buf_1 on busy,
       a buf_1 receiver on comp) and keeps them, its constraints carry the loads
       that ``make code-loads`` measures on the extracted core, and the trim and
       load benches simulate the same cells at transistor level.
     - Rows ``flow_setup_slow`` to ``flow_hold_fast``, ``flow_driver_cells``,
       ``flow_max_slew`` and ``flow_max_capacitance``; planted fault
       ``code_drivers_minimum``; the trim rows with ``code_delay_ns`` printed.
   * - The comparator remembers its last decision: in the trim at slow_cold the
       preamplifier still carried +2.1 mV of the previous evaluation at the falling
       edge, so a -3.2 mV sense difference was decided the wrong way and the search
       at vref - 18 mV ended at code 7 (1.4457 Vpp,d) instead of 8. The offset bench
       repeats identical inputs and the dac bench emulates the search at DC, so
       neither could see it.
     - serious
     - The latch's reset lifts the preamplifier outputs by about 0.4 V, and they
       then recover too slowly to follow a new trial. A PMOS shorts them for about
       3 ns after each rising clk edge (an RC-delayed clock into a NAND whose
       pull-ups return to the preamplifier's supply node, so that the PMOS is off
       through the evaluation), and the new trial builds from zero in the rest of
       the reset half-period.
     - Row ``comparator_memory`` of the ``comparator_memory`` bench (trip point
       after a decision on either side, 3 mV and 45 mV steps, through the sense
       divider at the trim clock) at every corner of both configurations; the trim
       rows.
   * - With fast devices at 85 C, vcc 2.625 V and vdd 1.14 V, the comparator's
       offset sigma was 12.66 mV over 30 samples, because its preamplifier pair,
       whose inputs follow vcc/2 and whose loads hung from vdd, sat at V_DS = 23 mV.
       Every corner moved vcc and vdd together.
     - serious
     - The preamplifier loads return to a node at 0.56 of vcc, an rppd divider
       with a MIM capacitor, so the pair's V_DS follows its input common mode and
       not vdd. The node stays under 1.6 V with vdd absent.
     - signoff/supplies.toml: four corners with vcc and vdd at opposite ends of
       their ranges, rows ``comparator_offset`` (30 samples), ``swing_low``,
       ``swing_high``, ``function``, ``vce_trim`` and ``comparator_memory``.
   * - code[4:0] were outputs only and reset forced code 16, so every power cycle
       lost the trim (1.371 Vpp,d at fast_cold, 1.645 at slow_hot) until a search
       ran with the input held at +300 mV, vref applied and the clock running.
     - serious
     - A load mode: code_in[4:0] copied on a rising clk edge with load high outside
       a search, done high after it, start taking precedence and a load during a
       search ignored. The datasheet gives the power-up and production trim
       procedures.
     - Rows ``logic_bench`` (every code loaded, load during a search, with start,
       after a search and before reset) and ``logic_reset``; row ``load_swing``
       of the ``load`` bench, which loads codes 5 and 26 on the whole driver.
   * - Extraction leaves out wire resistance. The tail path was estimated to drop
       35 to 65 mV, below the 0.3 V floor of the ``dac_compliance`` sweep, and the
       0.24 um Metal1 base bars were not estimated at all.
     - minor
     - Both are estimated from the layout's geometry: the tail path drops up to
       83 mV at code 31, which leaves 0.25 V on the DAC at slow_cold, and the
       pair's bars add about 18 ohm at its bases, which damps the follower ringing
       and lowers the bandwidth at the bases from 60 to 45 GHz in a step deck at
       fast_cold. The compliance sweep is judged from 0.22 V. The bars' effect on
       the whole driver's bandwidth is not simulated and stays open.
     - ``make layout-estimates`` and the layout note; row ``dac_compliance``.
   * - At the crossed corner passives_fast_hot_low five mismatch samples reach
       code 31 at +3 sigma offset, so the DAC's range is spent there.
     - minor
     - None in this change. A wider DAC range changes the drawn array and is left
       for a later layout pass.
     - Rows ``swing_low_crossed`` and ``swing_high_crossed`` (met, 0.2 mV of
       margin in the last run before this change).
   * - The extraction merges the eight reference units and each follower pair into
       single devices, so the mismatch runs on the extracted core draw one
       mismatch value where silicon has several instances.
     - minor
     - None. The extraction merges parallel devices, and the schematic draws each
       instance separately, but only the extracted core runs in CI.
     - Not covered in CI.
   * - The pre-amplifier pair runs at 95.5% of its current rating, and lv MOS
       terminals reach 1.52 V of 1.6 V.
     - minor
     - None needed inside the limits. Both are printed and held by rows.
     - Rows ``ic_rating_trim`` to ``ic_rating_power``; ``mos_vmax_v`` printed by
       every transient bench.
   * - The datasheet did not give the ibias pin's voltage (1.16 to 1.43 V, above
       vdd at four corners), that the input is AC-coupled (pin common mode 2.13
       to 2.36 V), the return losses, or that DRC left out the density and
       antenna rules.
     - minor
     - The datasheet gives the ibias pin voltage from the ``ac`` bench, the input
       coupling, the DRC scope, and states that return losses are not simulated.
     - ``ibias_pin_v`` and ``pin_cm_v`` printed by the ``ac`` bench.
