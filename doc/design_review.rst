Design review
=============

The plan was reviewed before any design work by readers who had no part in it and who were given only
the requirements and the plan. Findings R1 to R10 came from the first review, S1 to S5 from a second
reading of the plan, L1 to L6 from a review of the first circuit, run at all four corners on the
schematic, and of the updated plan, and M1 to M5 from a review of the drawn front end, of the margin
plan, of the counting model and of the pixel row. G1 came later, from a bench of short gate-OFF windows. Each row gives the failing case, its severity, the fix or the reason for none, and
the bench or test of this project that covers it. Where the covering part is not built yet, the row
says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A photon during hold-off finds the SPAD a few mV above breakdown, latches the bench model's
       avalanche for the length of its pulse, and is counted with no output pulse.
     - high
     - The model latches only at V(K,A) of 25.1 V or more, where the branch carries 100 uA, and an
       avalanche counts only when the branch current passes 100 uA.
     - The SPAD model's own test (``tests/spad``): 25.05 V is not counted, 25.2 V latches, and a
       latched avalanche clears with the anode within 0.1 V of VEX. The burst bench.
   * - R2
     - A long pfet_01v8 as the starving device is deep in weak inversion at VCON 1.0 V, so the
       hold-off runs to microseconds at typical and to milliseconds at ss_cold.
     - high
     - pfet_01v8_lvt with L of at least 2 um. The sweep and model benches stop at 3 us and fail
       there.
     - The sweep bench at all four corners (rows deadtime_ratio and sweep_monotonic). The hold-off
       table in the datasheet.
   * - R3
     - With 2 um2 of starving gate, sigma over mean of the dead time at VCON 0.6 V comes to about
       3.2% against a 2% budget.
     - high
     - At least 8 um2 of starving gate, at least 0.5 um2 for each device of the inverter that
       detects the ramp, a kit capacitor, and no m copies among devices that must mismatch apart.
     - The mismatch bench, 50 samples (row deadtime_sigma).
   * - R4
     - A square-law model of the starved delay mispredicts VCON 0.6 V by 20% at typical.
     - medium
     - An EKV-type equation, fitted at 0.2, 0.4, 0.5, 0.7, 0.8 and 1.0 V with 0.6 V left out,
       failing on any residual over 3%. The kit's slope factor (2.54) missed 0.8 V by 7.4% at
       ss_cold, so the slope factor is fitted too.
     - The model bench at every corner (rows model_agreement and model_ratio) and its tests in
       ``tests/test_model_fit.py``.
   * - R5
     - No corner tested the level shifters at their hardest flip (1.62 V against VEX 3.6 V).
     - high
     - ss_cold pairs VDD 1.62 V with VEX 3.6 V. The shifters, the gate-OFF pull-down and the reset
       NMOS are sized there.
     - The event, gated and lockup benches at ss_cold. The crossing runs (``make crossings``),
       recorded in ``doc/crossings.md``.
   * - R6
     - With VEX up and VDD missing, a shifter latch that powers up high holds the reset NMOS on and
       the first avalanche never quenches.
     - high
     - A VDD-absent detector on VEX (NOVDD) holds the reset NMOS off and QG low, so the anode is
       parked at VEX.
     - The startup bench, with each VEX-side latch started in both states and the VEX and
       high-voltage currents checked while VDD is missing.
   * - R7
     - With VDD up and VEX missing, OUT can pulse with no avalanche.
     - medium
     - A VEX-absent detector in the sense stage holds DET low. NOVDD also holds DET low while VDD
       is missing, through a net from the reset driver to the sense stage that the plan's port
       tables lacked. GATE stays low until both supplies have been up for 200 ns.
     - The startup bench, counting OUT from time zero with each VDD-side latch started in both
       states.
   * - R8
     - A photon just before GATE falls gives a runt or an outcome that changes with the corner.
     - high
     - Each detection is decided at the rising edge of DET. A photon is due only at least 1.5 ns
       before GATE falls, and once the anode has armed and the reset has let go after gate-ON
       (see L3).
     - The gated bench at all four corners, printing the photons due.
   * - R9
     - A pixel that stops arming keeps count_error at zero.
     - medium
     - count_error is printed only if every photon that arrives with the anode armed starts an
       avalanche.
     - ``benches/pulses.py`` and its tests. The burst, clocked, lockup and startup benches.
   * - R10
     - CRST cannot rise at every bit start and fall mid-bit from one flop.
     - medium
     - CRST from the kit's clock-gating cell with a flop-driven enable, or from a posedge and a
       negedge flop through one XOR. The sequencer uses the two flops and the XOR.
     - The sequencer bench (one CRST rise at each selected bit start and its fall mid-bit, in
       every mode, width and phase), the flow's slack rows, and the sequencer_spice bench on the
       kit-cell netlist.
   * - S1
     - A photon while the reset pulls the anode down, above the sense threshold, latches a full
       avalanche. A reset NMOS sized for the avalanche alone then stalls against the quench PMOS,
       and DET, HOLD and RST stay high for good.
     - high
     - The reset NMOS holds the anode 0.2 V below the sense threshold against the avalanche and the
       fully-on quench PMOS together, at every corner.
     - The lockup bench at every corner (project row lockup), which places a photon as the anode
       falls through 75% of VEX and then checks that the pixel counts again.
   * - S2
     - GATE falling during a reset can cut it short, so DET gives a short low pulse and OUT a second
       pulse or a runt.
     - medium
     - None needed. With GATE falling in 50 ps steps from 0 to 800 ps before DET would fall, every
       avalanche gives exactly one pulse at all four corners. Once at typical, outside CI, the step
       was cut to 5 ps around the case that leaves DET the shortest low pulse. DET then dipped for
       0.27 ns down to nothing, and OUT either ended at the dip with ARMED cleared or stayed high,
       never rising twice. A latched copy of GATE would move the asynchronous decision into that
       latch without removing it.
     - The gatefall bench at every corner (project row gatefall), and the gated bench, whose
       stimulus puts GATE's fall 2 ns to 6 ns after a due photon.
   * - S3
     - Rows that the specification sets on the extracted layout can be met on the schematic alone,
       because the configuration of kind models simulates the schematic.
     - high
     - The front end is drawn whole, and both configurations list it with its layout, so every
       bench simulates the netlist that Magic extracts from it (capacitance only), with the kit's
       own layout of the inverter that loads OUT. ``signoff/frontend.toml`` (kind analog) adds DRC,
       LVS and the release row on the extracted netlist.
     - ``signoff run`` on both configurations, whose tables mark every row met on the extracted
       layout.
   * - S4
     - False and missing pulses cancel in count_error and false_pulses.
     - medium
     - Pulses are matched to avalanches (or to due photons in the gated bench) one by one, and the
       figure is unmatched pulses plus missed events. A photon in the last 1.5 ns before GATE falls
       may give one pulse or none.
     - ``benches/pulses.py`` and its tests (``tests/test_pulses.py``).
   * - S5
     - No transistor bench exercises the clock-driven reset, so a wrongly wired REQ would pass every
       row.
     - medium
     - A clock-driven bench at VCON 1.0 V, whose figure is withheld unless every CRST edge during a
       hold-off arms the anode again within 3 ns.
     - The clocked bench at every corner (project row clocked).
   * - L1
     - The reset held the anode for 1.1 to 1.9 ns after it had armed (ss_hot worst), because the
       release crossed about ten stages and the RST shifter's latch rose through a weak PMOS. A
       photon in that tail shows only at the release, so a busy pixel cycled slower than the
       printed dead time (5.2 ns against 3.95 ns at typical).
     - high
     - Dead time now ends at the later of the anode armed and the reset NMOS gate below 20% of
       VEX. The RST shifter's latch node is the reset NMOS gate, its release input is a NAND of
       RST and DETR, the output of a small thick inverter on QG that drives nothing else, and its
       pull-ups are gated by their own inputs, so the release crosses QG, DETR, the NAND and the
       shifter's NMOS. HOLD clears two stages after DET, so RST is low before a new detection can
       raise DET. The pulse matcher's window is back to the onset limit plus 0.5 ns.
     - The event bench (project row release, at most 0.5 ns, every corner) and the dead-time rows,
       measured by ``benches/timing.py`` and its tests.
   * - L2
     - The reset NMOS's channel charge pulls the anode to about -0.13 V as the reset turns off.
     - low
     - Printed and held within 5% of VEX.
     - The event bench (project row undershoot, at most 5%, every corner).
   * - L3
     - In gated mode a photon called due gave no pulse when the reset held its avalanche until
       after GATE fell.
     - high
     - A photon is due only once the reset has let go and at least 1.5 ns before GATE falls. The
       gated bench puts a photon 0.1 ns after the first release and GATE's fall 1.55 ns after it.
       The datasheet gives the shortest useful gate-ON window for each clock rate.
     - The gated bench at every corner, with ``benches/pulses.py`` reading the reset gate.
   * - L4
     - An ``.ic`` on a latch node that the flat extracted netlist has renamed is ignored with only a
       warning, so the startup bench would start its latches anywhere and still print 0.
     - medium
     - One node of each latch (armed, req, primed, rstxb, goffx) and the reset NMOS gate (rstx) are
       nets of the top level, labelled in the layout's top cell, and the startup bench withholds its
       figure unless every preset node reads its preset at time zero.
     - The startup bench and its tests in ``tests/test_pulses.py``.
   * - L5
     - A model fitted to the arming time alone predicts 29% more counts than the transistors give at
       4 photons per ns.
     - high
     - The model's dead time is the one defined above, and the model bench fits and compares it.
     - The model bench (row model_agreement) at every corner, which measures the transistors
       with ``benches/timing.py`` and the model from its own output events.
   * - L6
     - Yosys's write_spice gives kit cells in Liberty pin order without supplies, so the synthesised
       sequencer cannot be simulated as written.
     - medium
     - make connects pins by name against the kit's .subckt lines, and a check at typical compares
       GATE and CRST with the Icarus trace. The netlist is the flow's routed one, so the
       transistors run the logic that was timed.
     - ``rtl/spice_netlist.py`` and its tests, the clocked and gated benches at every corner with
       the netlist, and the sequencer_spice bench (row sequencer_spice) at typical.
   * - M1
     - Below saturation the pixel counts more than the model. On seeded Poisson trains at VCON
       0.2 V the counting dead time is 4.42, 4.77 and 5.00 ns at 0.3, 1 and 4 photons per ns at
       typical against the model's 4.99 ns, because a photon that lands once the reset has pulled
       the anode 0.105 V below VEX is held and counted at the release.
     - high
     - The model holds a photon that lands within ``rearm_to_ready_ns`` of ready and gives its
       pulse as the reset lets go. The model bench measures that window at each corner, and the
       model takes arrivals from an input, so that the model and the transistors see one train.
     - The counting bench (row model_counts) at every corner, and ``model/held_tb.sv`` in
       ``make model-test``.
   * - M2
     - A held avalanche fights the reset, so with M1's fix alone the model counts up to 6.3% fast
       at 4 photons per ns.
     - medium
     - A held cycle ends ``held_extension_ns`` after ready plus the dead time, measured by the
       model bench with a photon just after re-arming. The counting records showed that any cycle
       that starts soon after ready runs longer as well, so the model also adds
       ``gap_extension_ns`` times exp(-gap / ``gap_decay_ns``) (Design failures, "Model
       overcounted cycles that start soon after ready").
     - The counting bench (row model_counts) at every corner, and ``model/held_tb.sv`` in
       ``make model-test``.
   * - M3
     - Cutting the hold-off as far as the first margin plan asked would take the ratio of the
       dead times at VCON 1.0 V and 0.2 V under 3 at ff_hot.
     - high
     - The timer is cut by at most about 30%, and further gain comes from the fixed phases. The
       sweep was run at ff_hot before the cut.
     - The goals on the dead time (4.5 ns at typical, 7.0 ns at every corner) and on the ratio
       (3.3) in ``signoff/baoqen.toml``, and row deadtime_ratio at every corner.
   * - M4
     - A shared CRST edge or gate-ON makes the four pixels of a row ready together, so their next
       edges bunch and COUNT loses about a quarter of the counts in the clocked modes.
     - high
     - The toggles are row outputs, sampled at each bit end in the clocked modes. COUNT's loss
       budget holds for free-running only.
     - The pixel row's clock-driven bench, which is not built yet. The row stands in
       ``signoff/pending``.
   * - M5
     - The pair resolution of the toggle-and-XOR combiner depends on the toggles' states and
       reaches 0.61 ns at ss and -40 C, so a 0.3 ns budget cannot be met with the kit's cells.
     - medium
     - The pair bench sweeps all sixteen states and both orders. The budget is 0.6 ns, and the
       loss is the lost share of spacings averaged over the states.
     - The pixel row's pair bench, which is not built yet. The row stands in ``signoff/pending``.
   * - G1
     - A one-bit gate-OFF left DET low, so gate-ON armed a rising anode and OUT pulsed with no
       photon at ss.
     - high
     - Gate-OFF NMOS W 6 and quench PMOS W 2.
     - The gateshort bench at every corner.
