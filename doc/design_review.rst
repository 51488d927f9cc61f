Design review
=============

The table keeps every failing case found by the reviews of the plan, with the fix that was taken and
the test or run that covers it. A row of a part that is not built yet is marked open, and its rule
is carried in that part's row of signoff/pending until the part lands.

Cases 1 to 12 come from the first review of the plan. Cases 13 to 16 come from a second review, which
worked from the plan and the specification without simulation; we checked each against the design
as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - A standard 4/8 um transmission gate is 35.8 kohm at 1.0 V at ss and -40 C, so mid-rail switches
       miss a 0.2 ns time constant whatever their width.
     - high
     - Low-threshold CMOS gates on nodes between 0.6 and 1.3 V, each sized at its node's worst voltage.
       The mosfet primitive draws nfet_01v8_lvt and pfet_01v8_lvt.
     - switch bench and integrator_step at ss, -40 C, not built yet
     - open
   * - 2
     - A buffer with a standard PMOS mirror works only from about 0.95 to 1.10 V at ss and -40 C.
     - high
     - pfet_01v8_lvt mirror in the auxiliary OTA, vcmo at 1.1 V.
     - aux_dc, not built yet
     - open
   * - 3
     - The virtual grounds have no DC path, so a static supply figure reads a tail current low.
     - high
     - A reset port in the integrator, asserted by every bench; current_ua is a mean over a clock period.
     - integrator_step, not built yet
     - open
   * - 4
     - A wildcard pending row stays valid while any row under it fails.
     - medium
     - signoff/pending names one item a row; rows of fc_ota left the list as they were met.
     - the lock and pending checks of signoff run
     - closed
   * - 5
     - A least-area design settles without the assist paths, and a halved input pair keeps its
       unity-gain frequency, so neither planted fault is caught.
     - high
     - assist_ratio row for the first. For the second, the fault stays in and a miss is listed: the
       halved pair still gives 121.8 MHz at ss and 125 C against 120 MHz.
     - faults check of signoff run; miss listed in signoff/pending
     - open
   * - 6
     - A fault patch written against a design file stops applying after a re-size.
     - medium
     - tests/faults/half_input_pair.patch changes motcap.blocks.fc_ota, halving whatever width it reads.
     - faults check of signoff run, which applies the patch and rebuilds
     - closed
   * - 7
     - A step bench that starts from zero cannot tell a crossed PC wiring from a missing one.
     - medium
     - The step bench integrates one step before the measured one.
     - integrator_step, not built yet
     - open
   * - 8
     - 570 uS at the input pair gives only 112 MHz into 750 fF, since the fold node loses signal current.
     - high
     - The input pair gives 727 uS at ss and 125 C (four fingers of 181.8 uS each, from ota_op on the
       schematic, run as in doc/fc_ota.md).
     - ota_ac, 161.3 MHz worst (ss, 125 C) into 600 fF after extraction
     - closed
   * - 9
     - 470 uA for the main OTA and 90 uA for each auxiliary OTA make exactly 650 uA.
     - medium
     - Main OTA budget 440 uA, checked in ota_ac at the integrator's bias by the main_ota_current row.
     - ota_ac, 314.9 uA worst (ff, -40 C); integrator_step, not built yet
     - open
   * - 10
     - The CMFB loop closes inside the cell, so no bench can break it.
     - medium
     - Sense ports cmsp and cmsn; ota_ac breaks the loop there.
     - ota_ac cmfb_phase_margin_deg, 66.7 deg worst (ss, -40 C)
     - closed
   * - 11
     - The offset bench in plain unity feedback puts the inputs at vcmo.
     - low
     - Level shifts in ota_offset hold the inputs at vcmi.
     - ota_offset, 4.20 mV sigma over 30 samples
     - closed
   * - 12
     - Netlists without AD, AS, PD and PS leave junction capacitance out of sizing.
     - medium
     - The netlist writer gives every finger its drawn junctions.
     - tests/test_netlist.py, against a drawn three-finger device and the drawn diffusion area
     - closed
   * - 13
     - The auxiliary OTA is checked from 0.975 to 1.225 V, but two equal steps from reset take the
       outputs to 0.85 and 1.35 V, where an NMOS pair at ss and -40 C has no tail headroom.
     - high
     - The auxiliary OTA must hold its rows over 0.85 to 1.35 V, and the step bench must report steps
       of both signs after the first. Carried in the aux_ota and settling_error rows of signoff/pending.
     - aux_dc and integrator_step, not built yet
     - open
   * - 14
     - The common-mode loop is checked only with 600 fF, but during the sampling phase each output
       sees about 235 fF, where the loop is faster and its margin lower.
     - medium
     - ota_ac also breaks both loops with the sampling-phase network and prints the lower common-mode
       margin; the differential loop there is held by the p1_phase_margin row. The case held: the
       sampling-phase margin was the lower at every point, by 8.9 to 9.6 deg.
     - ota_ac after extraction: 66.7 deg (against 76.0 with 600 fF) and p1 66.3 deg at ss, -40 C;
       tests/test_benches.py checks both margins against worked loop gains, each the lower in turn
     - closed
   * - 15
     - Settling read at one instant on the OTA output can pass while the load, connected later,
       is 3 % short, and an overshoot that crosses the final value at 10 ns passes too.
     - high
     - The step bench must take the largest error from t0 + 10 ns to the end of p2 on both outputs
       and loads, with the load on the main OTA before t0 + 10 ns. Carried in the settling_error row.
     - integrator_step, not built yet
     - open
   * - 16
     - With one ibias port shared by three OTAs, the main OTA can be signed off fast at the full
       reference and low in current at a split one.
     - medium
     - fc_ota takes the whole reference and gives the auxiliary OTAs their bias from iaux1 and iaux2.
       vcmi, vcmo and ibias are set once, in benches/common.sp, for every bench. ota_ac prints the
       current at the same bias as the speed, held by the main_ota_current row.
     - ota_ac current_ua, 314.9 uA worst (ff, -40 C), with 161.3 MHz worst in the same runs
     - closed
