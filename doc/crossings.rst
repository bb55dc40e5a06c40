Crossing runs
=============

The sign-off corners are tt, ss_cold (ss, 1.08 V, -20 C, slow passives) and
ff_hot (ff, 1.32 V, 85 C, fast passives). The specification's ranges allow
other combinations, and each block's shortest bench was run once at three of
them outside CI: fast and hot at low supply (ff_hot_low: ff, 1.08 V, 85 C,
fast passives), and passives against transistors (ss_cold_bcs: ss transistors
with fast passives at 1.08 V and -20 C, and ff_hot_wcs: ff transistors with
slow passives at 1.32 V and 85 C). Slow and cold is the sign-off corner
ss_cold itself. One dc_linearity run at 8 MHz (500 kS/s) was made at ss_cold.

``make crossings`` runs them all from runs/crossings.toml, which adds the three
corners to the sign-off configuration, and writes a summary to
build/crossings/. Every figure below comes from that run, on the schematic of
track_hold and cs_dac and the extracted comparator, nominal, no mismatch,
except where a row names its samples. The two DAC rows come from the DAC
mended for the fast, hot, low-supply case (commit db95417, ``signoff sim
runs/crossings.toml dac_settle --corner ff_hot_low,ss_cold_bcs,ff_hot_wcs``
and the same for dac_weights).

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - track_hold_step: track error after 1 us, droop over the hold
     - 0.017, 0.111 LSB
     - 0.018, 0.0004 LSB
     - 0.0002, 0.095 LSB
   * - dac_settle: precharge error, sharing error after 125 ns
     - 0.002, 0.101 LSB
     - 0.006, 0.0007 LSB
     - 0.004, 0.070 LSB
   * - dac_weights: MSB weight error (row dac_msb_weight, at most 0.1 LSB)
     - +0.032 LSB (+0.491 LSB before the mend)
     - -0.034 LSB
     - -0.037 LSB
   * - comparator_trip: largest trim step (row trim_carry_step, at most
       0.7 mV)
     - 0.674 mV
     - 0.518 mV
     - 0.732 mV, missed
   * - comparator_trip: trim range each way from the neutral point
       (trim_range asks 15 mV)
     - 19.8 mV
     - 14.1 mV, missed
     - 21.8 mV
   * - comparator_trip: decision at 0.1 mV (row comparator_decision, at
       most 20 ns)
     - 11.2 ns
     - 15.8 ns
     - 10.4 ns

At 8 MHz at ss_cold (``signoff sim runs/crossings.toml dc_linearity --corner
ss_cold --at fclk=8e6``, with DONE every 4 us) the eight codes are 51, 182,
314, 446, 577, 709, 841 and 972, the same as at 4 MHz, so the largest
distance from the best-fit line is 0.393 LSB and the slope is within 0.19% of
1022 codes per volt. Sharing in 62.5 ns and the comparator's 62.5 ns of
reset hold at the slowest corner.

Misses
------

At ff_hot_low the MSB was 0.49 LSB heavy. At 1.08 V the pmos switches at
the top plates of the waiting capacitors, and the top precharge pmos, are held
off from VREF by only 80 mV, and the precharge pmos lifted the floating
plates by 20 to 90 mV as it opened. The sharing pmos are now 0.40 um long and
pre_p rises over about 200 ns, which gives +0.032 LSB. The case is kept in CI
by the own row dac_msb_weight_low_supply (dac_weights at ff_hot with both
supplies at 1.08 V), and the failure note on leakage of the waiting DAC
plates gives the split and the attempts that did not work.

At ss_cold_bcs the trim reaches only 14.1 mV each way. Fast passives with
slow transistors give the smallest trim gain of all, and the trim gain at
ff_hot is 1.46 times larger, while the steps at ff_hot must stay under
0.7 mV, so no size of the banks meets both. At ff_hot_wcs, slow passives
with fast transistors give the largest trim gain, and the steps reach
0.732 mV, over the 0.7 mV of the own row trim_carry_step (a part with no
offset keeps at most 0.37 mV, inside the specification's 0.5 mV). Both cases
stay on the pending list. Each crossing shares its passives with the
opposite sign-off corner (ss_cold_bcs with ff_hot, ff_hot_wcs with ss_cold),
and between those the trim gain spreads 1.43 times with the transistors,
the supply and the temperature alone. With the largest step at ff_hot held
to 0.7 mV, no bank reaches 15 mV at ss_cold_bcs (at most 14.9 mV), so no
sizing of the banks meets both rows (see the failure note on the trim at
the passive crossings). After the comparator's power-down changes (commit
84e562c) comparator_trip gives 14.1 mV at ss_cold_bcs and 0.742 mV at
ff_hot_wcs, and at ff_hot_low a largest step of 0.684 mV, 19.8 mV each way
and a decision of 11.8 ns.
