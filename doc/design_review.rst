Design review
=============

The architecture was read by reviewers who had no part in it, each hunting one kind of failure with the
requirements and the plan alone. Every case below was worked by hand, so its times and voltages are
estimates until the named run confirms them. Cases R1 to R5 came from a second reading of the plan
and the specification. No limit was eased for any of them.

======  ============================================================  ========  ===========================================================  ==========================================================
id      failing case                                                  severity  fix                                                          test or run
======  ============================================================  ========  ===========================================================  ==========================================================
DR1     A DC code sweep through the retiming flops lands each         serious   The driver is split into olistep_retimer and olistep_swdrive.  ``linearity`` and ``rout`` fail any run in which a switch
        operating point on a held latch state, so codes come out                 DC benches run olistep_steer, which stores nothing, with all   gate sits more than 50 mV from its level
        at random. A clocked staircase would cost up to two hours              256 points in one ngspice session.                           (``olistep_measure.measure.check_gates``)
        on 8 cores.
DR2     A helper diode fed by an NMOS copy of VBN itself forms a      serious   IREF enters its own reference diode. The VBN diode is fed     ``wake`` at every corner, from VBN at VSS
        positive loop, so VBN recovers with one diode's gm and                  four times the reference by a PMOS mirror of an NMOS copy,
        wake-up takes 105 to 155 ns.                                            with no loop through VBN.
DR3     A switch-gate crossing at 0.7 VDDA turns both switches off    serious   olistep_swdrive is make-before-break, with the crossing at or  ``settling`` at every corner; it reports the lowest
        on every transition. The common-source node collapses and               above V_CS + Vgs(I/2) at ss_cold.                              common-source voltage (cs_min_v) and the VBN excursion
        VBN is kicked by about 8 mV.                                                                                                           (vbn_excursion_mv)
DR4     The two power-down rows were met in different states, one     serious   Power-down turns off every VDDA branch whatever the            ``pd_current`` with the reference off (the row) and on
        with the reference off and one with it on.                              reference does and pulls VBN and VBC to VSS.                   (ipd_ref_on_ua); ``wake`` from VBN at VSS with the
                                                                                                                                               reference on
DR5     The INL share took the sigma of one code as the maximum over  serious   sigma_u at most 1.9 % from the all-code formula.               ``doc/error_budget.rst``; ``linearity`` with ten samples;
        all codes, so the yield was eight times worse than stated.                                                                             ``unit_mismatch``
DR6     The ss_cold headroom used the typical switch Vgs, which left  serious   Switch 8/0.13 um, current-source saturation voltage 0.15 V.    ``rout`` at ss_cold; the unit's ss_cold operating point
        between -22 and +20 mV of slack.                                                                                                       in ``doc/design_notes.rst``
DR7     A bias budget of 0.5 mW left the VBC branch too little        minor     VBC branch at least 200 uA, bias budget 0.85 mW.               ``wake``; ``power``
        current to charge its line within the wake-up budget.
DR8     The settling budget undercounted the output capacitance and   minor     Output 1.7 pF, driver path 0.75 ns, and a bound on the VBN     ``settling`` at every corner
        the driver path, and counted on a bias-line tail.                       excursion in place of a tail.
DR9     A wake-up final value taken too soon after release hides a    minor     The wake bench runs 200 ns after release and its measurement   ``tests/test_measure.py::test_wake_with_a_slow_tail_fails``
        slow tail.                                                              fails when the last 50 ns drift by more than 0.1 LSB.
R1      The settling rows can pass on a schematic array while the     serious   Both settling rows stay in ``signoff/pending`` until the       pending rows ``olistep:spec:settling_rise`` and
        specification asks for the extracted one.                               array is drawn and ``settling`` runs on its extraction.        ``settling_fall``; the drawn array is not built yet
R2      Nothing holds the routed decoder to the half-cycle launch     serious   The decoder's flow will limit every THERM and BIN output to    not built yet; pending as ``decoder_output_budget``
        that the retimers need; slack can be positive while the                 0.6 ns after the CLK pin's rising edge at the slow corner.
        retimers capture old codes.
R3      Data that keeps toggling in power-down draws VDDA current     serious   Each retimer gates its data input with PD in its first stage,  ``pd_current`` with all 19 retimer inputs toggling at
        in the retimers' input stages (about 17 uA at ff_hot).                  and the bench toggles every input.                            133 MHz
R4      No bench measured the unit sigma, and ten INL samples cannot  serious   The project's own row ``unit_sigma`` holds 300 units of each   ``unit_mismatch`` at every corner, three draws
        show a 99.7 % yield.                                                    fixed-seed draw to sigma_u at most 1.9 %.
R5      A 5 mV VSS drop allows a bowl-shaped error of about 0.4 LSB   serious   The segment map balances each segment's sums of x squared      ``linearity`` (the mesh is in the array netlist); the
        of DNL for a segment placed at the centre, and a                        and y squared, and the array netlist carries the VSS grid as   map's moments are tested in ``tests/test_segment_map.py``;
        capacitance-only extraction would hide it.                              a resistor mesh.                                               the extracted grid's resistance is not built yet
======  ============================================================  ========  ===========================================================  ==========================================================
