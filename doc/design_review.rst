Design review
=============

The table keeps every failing case found by the reviews of the plan, with the fix that was taken and
the test or run that covers it. A row of a part that is not built yet is marked open, and its rule
is carried in that part's row of signoff/pending until the part lands.

Cases 1 to 12 come from the first review of the plan. Cases 13 to 16 come from a second review, which
worked from the plan and the specification without simulation; we checked each against the design
as it stands. Cases 17 to 20 come from a second simulation of the landed main OTA on its extracted
netlist and from random design mutants. Cases 21 to 23 were found while mending them. Cases 24 to 29
come from a review of the redesigned main OTA by a reviewer who had no part in it. Cases 30 to 35 come
from review decks on the extracted integrator and from random integrator mutants, and cases 36 to 40
from a review of the changed integrator plan. Cases 41 and 42 were found while building the sizing
loop. Cases 43 to 47 come from a review of the comparator plan and stay open until the comparator
is built. Cases 48 to 54 come from review decks and runs on the extracted integrator of 586d0cc and
from random mutants at a new seed, and case 55 was found while writing the step bench's tests.
Figures of the main OTA are from the signoff run recorded in doc/fc_ota.md, and figures of the
integrator from the runs named in doc/sc_integrator.md.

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
     - switch_ron on the extracted switch_tg cell at ss, -40 C: a 16/32 um low-threshold gate is
       440 ohm at worst (0.163 ns with 288 fF, 0.30 ns with 600 fF), a 32/64 um gate 236 ohm (0.176 ns
       with 600 fF); doc/switches.md. The integrator's switches are estimated at 0.167 to 0.195 ns
       with their capacitors at the high-capacitance corner (doc/sc_integrator.md); integrator_step
       meets its rows at seven of nine points on the extracted netlist
     - open
   * - 2
     - A buffer with a standard PMOS mirror works only from about 0.95 to 1.10 V at ss and -40 C.
     - high
     - pfet_01v8_lvt mirror and an nfet_01v8_lvt pair in the auxiliary OTA, vcmo at 1.1 V. Over 0.85 to
       1.35 V the least loop gain is 24.94 (ff, 125 C, at 1.35 V) and the least current 64.90 uA (ss,
       -40 C, at 0.85 V), on the extracted netlist.
     - aux_dc at nine points, rows aux_loop_gain and aux_current; doc/aux_ota.md
     - closed
   * - 3
     - The virtual grounds have no DC path, so a static supply figure reads a tail current low.
     - high
     - A reset port in the integrator, asserted by every bench; current_ua is a mean over a clock period.
     - integrator_step asserts rst through the operating point and the first p1, and takes current_ua
       over the 40 ns before t0 (tests/test_integrator_step.py, currents differing in each period).
       supply_current met at nine points after extraction, 531.8 uA worst (ff, 125 C), in the CI run
       of doc/sc_integrator.md
     - closed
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
     - assist_ratio row for the first. The conductance study puts the unassisted need at 0.73 mS
       for 1 % in 10 ns, and in its model the assist ratio is the inverse of the error that the SCA
       path leaves. The second is caught since the loop figures come from the
       closed loop (case 17): the halved pair gives 112.7 MHz at ss and 125 C against 120 MHz.
     - faults check of signoff run: no_assist_path caught by assist_ratio, 0.996 (tt, 125 C);
       motcap study conductance. After extraction the assist ratio is 11.49 or more at nine points
       (doc/sc_integrator.md)
     - closed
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
     - tests/cases/crossed_precharge.patch in tests/test_sc_integrator.py on the schematic at tt:
       the crossed case gives 3.0 % against 24.1 % with both paths off, because the SCA path still
       works; the test is a listed miss
     - open
   * - 8
     - 570 uS at the input pair gives only 112 MHz into 750 fF, since the fold node loses signal current.
     - high
     - The input pair gives 727 uS at ss and 125 C (four fingers of 181.9 uS each, from ota_op on the
       schematic, run as in doc/fc_ota.md).
     - ota_ac, 146.6 MHz worst (ss, 125 C) in closed loop into 600 fF after extraction
     - closed
   * - 9
     - 470 uA for the main OTA and 90 uA for each auxiliary OTA make exactly 650 uA.
     - medium
     - Main OTA budget 440 uA, checked in ota_ac at the integrator's bias by the main_ota_current row.
     - ota_ac, 352.9 uA worst (ff, -40 C); integrator_step after extraction, 531.8 uA worst (ff,
       125 C) against 650 uA
     - closed
   * - 10
     - The CMFB loop closes inside the cell, so no bench can break it.
     - medium
     - Sense ports cmsp and cmsn; ota_ac breaks the loop there.
     - ota_ac cmfb_phase_margin_deg by voltage and current injection, 54.7 deg worst (ff, -40 C)
     - closed
   * - 11
     - The offset bench in plain unity feedback puts the inputs at vcmo.
     - low
     - Level shifts in ota_offset hold the inputs at vcmi. They are series sources, because the same
       shift as a VCVS stalled the operating point of one mismatch sample.
     - ota_offset, 3.18 mV sigma over 30 samples
     - closed
   * - 12
     - Netlists without AD, AS, PD and PS leave junction capacitance out of sizing.
     - medium
     - The netlist writer gives every finger its drawn junctions.
     - tests/test_netlist.py, against a drawn three-finger device and the drawn diffusion area, and
       that every transistor of every built cell (fc_ota, aux_ota) has all four
     - closed
   * - 13
     - The auxiliary OTA is checked from 0.975 to 1.225 V, but two equal steps from reset take the
       outputs to 0.85 and 1.35 V, where an NMOS pair at ss and -40 C has no tail headroom.
     - high
     - The auxiliary OTA must hold its rows over 0.85 to 1.35 V, and the step bench must report steps
       of both signs after the first. Carried in the aux_ota and settling_error rows of signoff/pending.
     - aux_dc over 0.85 to 1.35 V at nine points (row 2); integrator_step reports both signs after
       extraction, and settling_error is still missed at ss and ff, 125 C (1.49 and 1.36 %)
     - open
   * - 14
     - The common-mode loop is checked only with 600 fF, but during the sampling phase each output
       sees about 235 fF, where the loop is faster and its margin lower.
     - medium
     - ota_ac also breaks both loops with the sampling-phase network and prints the lower common-mode
       margin; the differential loop there is held by the p1_phase_margin row. The case held: the
       sampling-phase margin was the lower at every point, by 7.6 to 15.6 deg.
     - ota_ac after extraction: 54.7 deg (against 70.3 with 600 fF) at ff, -40 C and p1 57.6 deg at
       ss, -40 C; tests/test_benches.py checks both margins against worked loop gains, each the lower
       in turn
     - closed
   * - 15
     - Settling read at one instant on the OTA output can pass while the load, connected later,
       is 3 % short, and an overshoot that crosses the final value at 10 ns passes too.
     - high
     - The step bench must take the largest error from t0 + 10 ns to the end of p2 on both outputs
       and loads, with the load on the main OTA before t0 + 10 ns. Carried in the settling_error row.
     - integrator_step; tests/test_integrator_step.py checks an overshoot crossing at t0 + 10 ns, a
       load that joins late and a first-order step by hand, which also holds the time point at
       t0 + 10 ns. Run at nine points after extraction; the row is missed at ss and ff, 125 C
     - open
   * - 16
     - With one ibias port shared by three OTAs, the main OTA can be signed off fast at the full
       reference and low in current at a split one.
     - medium
     - fc_ota takes the whole reference and gives the auxiliary OTAs their bias from iaux1 and iaux2.
       vcmi, vcmo and ibias are set once, in benches/common.sp, for every bench. ota_ac prints the
       current at the same bias as the speed, held by the main_ota_current row.
     - ota_ac current_ua, 352.9 uA worst (ff, -40 C), with 146.6 MHz worst in the same runs
     - closed
   * - 17
     - ota_ac read the unity-gain frequency open loop, where the outputs never drive the input gates.
       In closed loop the main OTA gave 152.2 MHz at ss and 125 C against the bench's 161.3, and
       half_input_pair was missed by the bench and not by the design.
     - high
     - Every loop gain is measured in closed loop by voltage and current injection at one break in
       each path, combined as (Tv Ti - 1)/(Tv + Ti + 2). The DC gain stays open loop.
     - tests/test_benches.py on a stand-in with input capacitance and output resistance, whose
       closed-loop crossing is 8 to 21 % below the open-loop one, and a case where voltage injection
       alone is 9 deg out; half_input_pair caught at 112.7 MHz
     - closed
   * - 18
     - fc_ota was extracted with wiring capacitance only, and wire resistance moved the main OTA's
       current by 5 %.
     - medium
     - parasitics = "rc" on fc_ota; Magic's resistance extraction succeeds on it.
     - every signoff run: 612.7 fF and 3716 resistors of wiring
     - closed
   * - 19
     - A CMFB load twice as wide left the outputs 117 mV below vcmo, and every row improved, because no
       row read the output common mode.
     - high
     - Locked row output_common_mode_error; the wide_cmfb_load fault.
     - ota_ac output_cm_error_mv, 8.21 mV worst (ss, 125 C); the fault gives 232 to 330 mV
     - closed
   * - 20
     - A vbnc diode twice as long pushed the bias cascodes out of saturation and halved the output
       cascode's margin, and the balanced-point figures barely moved.
     - high
     - Locked row swing_gain, met after the redesign of case 21. The long_cascode_bias fault is not
       caught by it on the new design: MB1K goes 110 mV into triode, but MNK2 keeps 18 mV at 0.85 V
       and the swing gain moves by 0.2 dB (54.6 dB at ss, 125 C). The design is not made weaker to
       catch it.
     - ota_ac swing_gain_db, 54.83 dB worst (ss, 125 C); the miss is listed in signoff/pending
     - open
   * - 21
     - With the outputs held at 0.85 and 1.35 V the first design gave 30 to 42 dB. At 1.35 V the PMOS
       cascode left saturation, and the CMFB pairs steered fully at 0.25 V, so the common mode moved
       by -110 to +141 mV and the loop made the differential gain follow the weaker output.
     - high
     - Degenerated nfet_01v8_lvt sense pairs on their own tails, with a vdda-gated and an
       output-gated triode device between the sources, a cascoded CMFB diode, 60 % of the fold current
       under CMFB control, and the PMOS headroom re-split for 1.35 V.
     - ota_ac swing_gain_db 54.83 dB worst and swing common mode within 7.5 mV at every point
     - closed
   * - 22
     - Wire resistance left the NMOS sinks 6.5 mV above their reference, and the output common mode
       was 25.6 mV from vcmo at ss and 125 C (6.8 mV on the schematic).
     - high
     - Supply buses rise at a stub every fourth free slot, and each supply has three columns.
     - tests/test_route.py; output_cm_error_mv 11.8 mV worst on the first design and 8.21 mV on the
       present one
     - closed
   * - 23
     - A DC servo on the inputs holding the outputs apart, in the same deck as ten other copies, stalled
       gmin stepping on the extracted netlist at ff and -40 C, so the run gave no figures.
     - medium
     - A source in series with 1 GH holds outp - outn and leaves the common mode to the CMFB. It gave
       the servo's gains within 0.02 dB on the schematic of the first design.
     - every ota_ac run converges at the nine points; tests/test_benches.py swing cases against hand
       values
     - closed
   * - 24
     - The bias had no start-up path. From a 1 us supply ramp it waited on leakage with ibias at the
       supply and vbnc near 0.3 V, for 4.0 to 8.3 ms at ss and -40 C on the schematic (ten mismatch
       samples) and 0.17 to 0.45 ms on the extracted netlist. The benches start from an operating
       point and never saw it.
     - high
     - MST, a source follower from vdda into vbnc with its gate on ibias, is off at the operating
       point. A first version from vbp to vbnc held both nodes near 0.7 V on the extracted netlist at
       ss and -40 C. The own row bias_startup holds the start-up at 5 us or less.
     - ota_startup at nine points on the extracted netlist, judged on the reference current and the
       output common mode, not on the operating point: 0.93 us worst (ff, -40 C); the no_startup
       fault, caught at -40 C with 7.2 to 10 us; bench tests on a stand-in with set start-up times
     - closed
   * - 25
     - Mismatch moves the output common mode further than the corners do. Over 30 samples on the
       extracted netlist the balanced common mode had a sigma of 13.2 mV at tt and 16.3 mV at ss and
       125 C, with 4 and 8 samples beyond 20 mV, with 8/1 um sense devices. 1 uA into each output
       moves it by 5 to 10 mV.
     - high
     - None yet. The row is judged at the corners only, and more common-mode loop gain at this
       current needs a change of the CMFB. The stretch row output_common_mode_sigma measures it in
       every run.
     - ota_offset output_cm_mv, 30 samples at tt: 14.2 mV sigma with the present 8/0.5 um sense
       devices
     - open
   * - 26
     - The tail takes 121 uA and each fold node has 100 uA, so on a 0.25 V step the fold node on the
       falling side drops to 0.59 to 0.90 V and MPK turns off. The outputs slew with unequal currents
       and the common mode moves by 30 to 41 mV, still -21.6 mV at ff and -40 C 10 ns after the step,
       with ideal switches and no assist path.
     - medium
     - None yet. In the integrator the SCA path delivers most of the step's charge; integrator_step
       judges the settling on both outputs, and the fold currents are raised above the tail if it
       misses.
     - integrator_step, not built yet
     - open
   * - 27
     - MC2 and MC4 reach triode at sf and -40 C (0.5 mV balanced, -19 mV with the outputs apart).
       The common-mode error stays within its row there.
     - low
     - None yet; the crossings study runs the benches at sf and fs.
     - motcap:study:crossings in signoff/pending
     - open
   * - 28
     - The design note said that each CMFB pair keeps one transconductance over the swing. With the
       sense inputs 0.5 V apart it kept 71 % at ff and -40 C with 8/1 um sense devices, and keeps 69 %
       with the present 8/0.5 um ones, and all of it at ss and 125 C.
     - low
     - The note gives the figures.
     - doc/fc_ota.md
     - closed
   * - 29
     - The sampling-phase common-mode margin depends on the floating node's capacitance, which the
       bench sets at 100 fF. At ff and -40 C it is 52.5 deg with 100 fF and 45.2 deg with none.
     - low
     - None yet. The integrator's virtual-ground capacitance is known once its layout exists, and the
       bench then takes the extracted value.
     - integrator layout, not built yet
     - open
   * - 30
     - The 40 ns bench clock gave p1 19 ns, so the auxiliary buffer's copy onto CA had time to settle.
       At a 25 ns clock a review deck gave 5.73 % at ss and 125 C and 2.14 % at tt and 27 C.
     - high
     - integrator_step clocks at 25 ns from reset, p1 and the p2 half about 12 ns each; the locked
       rows name the clock. The redesign gives the auxiliary buffer a larger pair and tail, loads it
       with smaller copy switches, and holds p2sca for 1.6 ns.
     - integrator_step at nine points on the extracted netlist: 0.81 % worst (ff, -40 C); the four
       attempts in doc/sc_integrator.md
     - closed
   * - 31
     - The held output before the measured step was always positive, and with the first step
       negative the error at tt and 27 C was 1.22 % against 0.34 %.
     - high
     - Runs of +, +, -, - and -, -, +, + from reset, each measuring steps of both signs from its held
       outputs.
     - tests/test_integrator_step.py: a stand-in whose p side is slow only after a first step of one
       sign, in both orders, by hand; with the mirrored layout the two runs agree within 0.1 points
       step for step at ss and 125 C; `make symmetry` prints the extracted pairs
     - closed
   * - 32
     - No row read the value a step settles to, and the step gain ran from 0.452 to 0.539 against 0.5.
     - high
     - Locked row integrator_gain_error, over every step with the assist paths on, the first step
       from reset included, against the drawn Cs/Cint that the build writes for the benches.
     - tests/test_integrator_step.py: a known coefficient error at 1.99 and 2.01 % and a ratio read as
       drawn, by hand; integrator_step, 1.38 % worst (ff, 125 C) after the island's couplings were
       taken off and S3 moved to the early phase p1e
     - closed
   * - 33
     - Cs's summing plate held at vcmo in p1 pumps common-mode charge onto the summing nodes each
       period, and the two-period bench caught it only by chance.
     - high
     - integrator_run over sixteen periods, the locked row summing_node_drift and the fault
       cs_summing_plate_at_vcmo.
     - integrator_run, 5.53 mV worst (ss, 125 C); the fault, caught with 93.0 to 97.8 mV;
       tests/test_integrator_run.py by hand (99.77 mV for the plate at vcmo)
     - closed
   * - 34
     - Longer step transients and a sixteen-period run at nine points, with the faults rerunning
       them, could pass the 40 minute budget for signoff on two cores.
     - medium
     - Budgets for each bench run; the measured steps share three transients; the step bench takes
       longer steps where nothing moves. Every closing note gives the 2-core time.
     - make signoff pinned to two cores: 1572 s (spec 771 s, faults 799 s), against 3082 s for
       spec and faults in the review's CI run; each bench's run count and time on one core, before
       and after, are in doc/sc_integrator.md (Run time)
     - closed
   * - 35
     - The crossed pre-charge case was asked to be worse than the paths switched off, and is not,
       because the SCA path still works; but it misses the 1 % row.
     - low
     - A second test asserts that the crossed case misses the settling row; the first stays a listed
       miss with the row motcap:cases:crossed_precharge_worse_than_off.
     - tests/test_sc_integrator.py on the schematic at tt: 17.18 % crossed against 20.90 % with the
       paths off. On the schematic at tt and 27 C the clean integrator gives 2.02 %, because CA is
       sized with the extracted wiring, so the second test still does not tell the two apart.
     - open
   * - 36
     - A copy of the cell presents about 2.5 pF a side to its driver, against the 600 fF of the
       specification's load.
     - medium
     - The 600 fF load stays. integrator_step prints input_capacitance_ff, a stretch row.
     - tests/test_integrator_step.py against the stand-in's capacitance, the larger side in both
       orders; 2187 to 2495 fF at the nine points of the sign-off run in doc/sc_integrator.md
     - closed
   * - 37
     - Read from the first to the sixteenth p2, the drift mixes the reset switch's kick into the
       figure.
     - high
     - The first reading is at the end of the first p1, while rst holds the summing nodes, and the
       figure is a magnitude.
     - tests/test_integrator_run.py: a kick of about 28 mV that decays reads under 1 % of it, and
       offsets of 19.9 and 20.1 mV of both signs
     - closed
   * - 38
     - The next stage samples the output near t0 + 10 ns, and no row bounded its common mode there.
     - high
     - Locked row window_output_common_mode.
     - tests/test_integrator_step.py by hand (19.9 and 20.1 mV from a stand-in's common-mode
       error); integrator_step, 36.8 mV worst (ss, 125 C), met at -40 C only; its static part, 27.8
       mV at ss and 125 C, falls to 3.1 mV with the supply wiring's resistance taken out of the
       extracted integrator (doc/sc_integrator.md, Window common mode); in signoff/pending, with the
       own row window_common_mode_guard at 40 mV until it is met (case 54)
     - open
   * - 39
     - Dividing the load's error by its own change fails after a step back to the centre.
     - high
     - Both errors are taken over the output's step.
     - tests/test_integrator_step.py: a load that joins late, and steps back to the centre in every
       run of the stand-ins
     - closed
   * - 40
     - Eight separate step transients would not fit the budget, and the main OTA's own window is
       7.5 ns, so the conductance study's figure for our integrator is 25 % low.
     - high
     - The measured steps share transients. The study's figure is retaken at the 7.5 ns window with
       the redesign, before the main OTA is sized.
     - motcap study conductance at 7.5 ns with the extracted island, 457.5 uS with the SCA path
       (doc/conductance.md), against the pair's 727 uS at tt
     - closed
   * - 41
     - The sizing loop runs the schematic with the landed layout's wiring capacitance added. On the
       landed design it reads 0.05 to 0.43 points more settling error than the extracted cell at
       every point, and 4 to 12 mV of window common mode where the extracted cell reads 17 to 38 mV.
     - medium
     - The settling bound is the limit itself, and the loop's best design is signed off after
       extraction. The window common-mode row stays pending, because its cause is in the extracted
       main OTA, which the loop does not see.
     - motcap size --landed against the signoff run of doc/sc_integrator.md (doc/sizing.md); signoff
       run on the applied design
     - open
   * - 42
     - With the integrator benches left out of a trial whose OTA rows missed, each of their rows
       counted as missed ten times over. TPE then ranked every trial that passed the OTA rows above
       every one that did not, and followed five trials with four units of CA that settled to 4.3 to
       5.3 %.
     - medium
     - Every trial runs all four benches.
     - tests/test_sizing.py, test_every_bench_runs_when_an_ota_row_misses
     - closed
   * - 43
     - The kickback bench's inputs were held 1 mV apart, where the kick that follows the input level
       vanishes; a bare input pair kicks several millivolts onto held 600 fF inputs 0.5 V apart.
     - high
     - The comparator is not built yet. The locked kickback row is read at 1 mV and 0.5 V of both
       signs over a whole clock period, and the design note must name its remedy.
     - comparator_kickback at nine points, and a case with the remedy removed (strongarm rows in
       signoff/pending)
     - open
   * - 44
     - The common-mode kick on the held inputs was a stretch row, while the integrator's window row
       allows 20 mV in all.
     - high
     - The comparator is not built yet. kickback_common_mode is a binding locked row at 10 mV.
     - comparator_kickback at nine points (strongarm:spec:kickback_common_mode in signoff/pending)
     - open
   * - 45
     - An offset search that re-reads the models every step would add about half an hour of sign-off
       on two cores.
     - high
     - The comparator is not built yet. Its offset search will change the sources between transients
       without a reset, or search inside one transient; the comparator's sign-off has a budget of 8
       minutes on two pinned cores, and the integrator's came back inside its own first (case 34).
     - .ci/run pinned to two cores, with a per-bench table in the closing note
     - open
   * - 46
     - A missing reset on the pair's drains improves every row, so as a planted fault it would never
       be caught.
     - medium
     - The comparator is not built yet. Its faults will be chosen so that a row the sound design meets
       catches each, for example a missing output reset and an input device one finger short.
     - the comparator's [[fault]] entries
     - open
   * - 47
     - Energy counted only the supply, while the clock source charges the tail and reset gates.
     - medium
     - The comparator is not built yet. energy_fj will add the energy that the clock source
       delivers over the same periods.
     - comparator_decision, and a hand value of C V^2 for the clock load at one point
     - open
   * - 48
     - The stretch row input_capacitance had no temperatures, so integrator_step ran three more times
       (175 to 188 s each on one core).
     - medium
     - The lock now gives the row the nine points of the other rows.
     - signoff run: nine integrator_step runs in spec (doc/sc_integrator.md, Run time)
     - closed
   * - 49
     - With a step half the bench's size the error 10 ns after t0 keeps a part of 1 to 1.5 mV that
       follows the held output, and such a step misses the 1 % row at ff and -40 C.
     - high
     - integrator_step measures 0.5 and 0.25 V steps of both signs from held outputs of both signs,
       and the worse counts. The held part is the channel charge of S9 and S10 when p2sca falls. Five
       attempts are recorded in doc/sc_integrator.md (Steps of two sizes); none meets every point.
     - tests/test_integrator_step.py: a fixed 1.5 mV error reads 1.2 % at 0.25 V and 0.6 % at 0.5 V;
       integrator_step at nine points, 0.25 V steps 1.68 % at worst (ss, 125 C) and over 1 % at four
       points, in signoff/pending
     - open
   * - 50
     - The worst gain error was a step after a step with the paths held low, and the unassisted steps
       end 1 to 2 % away from Cs/Cint.
     - medium
     - No fault of the assisted design: the summing island couples to CA's plates (4.58 fF to each
       output plate), and with the paths off that charge arrives only in the next p1. The gain row
       reads the steps after an unassisted one; the design note says so (The disabled mode).
     - integrator_step step lines of kinds 2 and 3; 1.27 % by hand against 1.4 to 1.9 points
       measured; integrator_gain_error met at nine points, 1.39 % at worst (ff, 27 C)
     - closed
   * - 51
     - After four steps whose inputs sum to zero the output ends 0.3 to 0.7 mV a step away from zero,
       and under mismatch the first step after rst is shifted by the same amount for both signs, so
       that 11 of 20 samples read over 2 % of gain error.
     - medium
     - integrator_step prints offset_per_step_mv and first_shift_mv. Both follow one offset (20
       samples at tt, 27 C: shifts of sigma 5.80 mV for the first step and 2.20 mV a step, correlated
       at 0.997), and the part of the gain error that scales with the step has a sigma of 0.03
       points. No row bounds either shift; the mismatch work on the main OTA (the next issue) reports
       them before and after.
     - tests/test_integrator_step.py against hand values of both shifts; doc/sc_integrator.md
       (Offset)
     - open
   * - 52
     - The same deck on two extractions of the same layout gave summing_drift_mv up to 0.09 mV apart.
     - low
     - Magic names the pieces of each net and the wiring elements differently in each extraction, and
       ngspice orders its matrix by name; the netlists are the same once the names are stripped.
     - two extractions with signoff extract compared after stripping names (doc/sc_integrator.md,
       Bench accuracy)
     - closed
   * - 53
     - A mutant with the auxiliary pair a quarter as wide was caught only by aux_loop_gain at ff and
       125 C (17.2 against 20).
     - low
     - It is caught; the margin of the auxiliary loop gain is thin at that point (22.41 against 20).
     - signoff run, aux_dc at nine points
     - closed
   * - 54
     - A mutant that put the main OTA's common-mode reference on vcmi took the window common mode to
       120 mV, and the verdict did not change, because that row is pending.
     - high
     - Own row window_common_mode_guard holds integrator_step.window_cm_error_mv at 40 mV, the landed
       worst plus 4 mV, at nine points, until the locked row is met.
     - tests/test_sc_integrator.py applies tests/cases/ota_reference_at_vcmi.patch to a copy: 100.8
       mV on the schematic at tt, over the guard
     - closed
   * - 55
     - In the first period the step bench's window began at the time point after t0 + 10 ns, so the
       first step's error and common mode there read about 3 % of themselves low.
     - low
     - The value at t0 + 10 ns is read as well, and the larger counts.
     - tests/test_integrator_step.py, test_first_period_error_is_read_from_t0_plus_10ns
     - closed
