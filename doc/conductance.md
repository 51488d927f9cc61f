# Conductance study

The integrator's main OTA is sized from the conductance it needs to bring a step within 1 % in the
settling window. We compute it with equations (1) and (2) of the reference paper (Zhao, Mak, Law and
Martins, Section III), in motcap.study.conductance, and the same code gives the paper's two figures.

## Model

In the integrating phase the OTA is an ideal transconductor G between the virtual ground and the output,
with Cs from the input step to the virtual ground and Cint across the OTA (the paper's Fig. 2(a)). The
response is first order. Equation (1) is its special case with no load and no input capacitance, where
the time constant is Cs/G and the output starts (1 + Cs/Cint)/(Cs/Cint) = 3 times the final value away
from it.

With a load CL on the output and an input capacitance Cin on the virtual ground the response stays first
order, and the study uses

- feedback factor beta = Cint/(Cs + Cin + Cint),
- driven capacitance C = CL + Cint(Cs + Cin)/(Cs + Cin + Cint),
- time constant C/(beta G),
- initial error 1 + Cint beta/C, relative to the final value.

Equation (2) scales the same decay by the part of the step that the SCA path leaves undone. The error
after a window t is therefore residual x initial error x exp(-t beta G/C), and the conductance that meets
a target error follows in closed form.

## Assumptions

The paper states the figures but not every value behind them. Each value below is a named parameter of
the study and an option of `motcap study conductance`.

| Parameter | Value | Where it comes from |
|---|---|---|
| window_share | 0.4 | Not stated. It is the one value that gives 14.26 from equation (1) at 1 %, and it is under half the clock period, as a two-phase clock with non-overlap and an SCA phase must be (Section II). |
| ratio (Cs/Cint) | 0.5 | The supposition 2Cs = Cint ahead of equation (1) |
| target | 1 % | The worked example's overall settling error (Section III) |
| residual | 5 % | The auxiliary OTA helping settling to 5 % error in the same example |
| aux_share | 0.2 | The auxiliary OTA's extra 20 % of the main OTA's power, counted as conductance at the main OTA's conductance per power |

Cin, the OTA's output conductance and its output capacitance are ignored, as for equation (1), and the SCA
path's voltage is in place at the start of integration, as in equation (2).

## Paper figures

    motcap study conductance

| Figure | Study | Paper |
|---|---|---|
| Without the SCA path | 14.2595 Cs/t_clk = ln(300)/0.4 | 14.26 |
| With the SCA path, main and auxiliary | 8.1242 Cs/t_clk = 1.2 ln(15)/0.4 | 8.12 |
| Improvement | 1.755 | 1.76X |

The command exits with status 1 when either conductance differs from the paper's by more than 0.005.

The figure with the SCA path needs the auxiliary share. Without it the main OTA alone needs 6.77 Cs/t_clk,
and 14.26/6.77 = 2.1 would not be the paper's 1.76X.

## Check by simulation

tests/cases/fig2a_integrator.sp is the circuit of Fig. 2(a) in ngspice, with an ideal voltage-controlled
current source, Cs = 288 fF, Cint = 576 fF and G = 100 uS. It reaches the 1 % band 16.4265 ns after the
step, and equation (1) gives 2.88 ns x ln(300) = 16.4269 ns. With a load of 750 fF, 27.35 fF on the
virtual ground and the conductance that the study gives for our integrator (728.3 uS), the same deck
settles in 9.9997 ns against the 10 ns window. tests/test_conductance.py runs both, and also runs copies of
the deck with G doubled, G halved, and Cs and Cint swapped, which the 1 % comparison rejects.

## Our integrator

Cs is one 288 fF MIM unit and Cint two, so Cs/Cint is 0.5 as in the paper. The window is the 10 ns after
integration starts. The load is the plan's 600 fF next-stage capacitor plus about 150 fF of wiring and
junction capacitance. Cin is the gate capacitance of the four fingers of one input device of fc_ota, with
both overlaps, 27.35 fF in `signoff sim signoff/sc_integrator.toml ota_op --schematic --corner tt`
(input_cap_ff in its run.log). The figures come from

    motcap study conductance --cs-ff 288 --cint-ff 576 --load-ff 750 --input-ff 27.35 --window-ns 10

and, for the paper's simplification, the same command with `--input-ff 0`.

| Cin | Feedback factor | Driven capacitance | Without assistance | Main OTA with assistance | Main and auxiliary |
|---|---|---|---|---|---|
| 0 | 0.667 | 942.0 fF | 699.0 uS | 275.7 uS | 330.9 uS |
| 27.35 fF | 0.646 | 953.8 fF | 728.3 uS | 286.2 uS | 343.4 uS |

These are the starting point of the sizing loop. Without assistance the main OTA must give about 0.73 mS.
With the SCA path leaving 5 % of the step it needs 0.29 mS.

### At the 7.5 ns window

Cs is switched only when p2 rises, 2.5 ns after t0, so the main OTA's own window to t0 + 10 ns is
7.5 ns. The extracted integrator also puts more on the summing island than the input gate: about
54 fF on the summing node and 31 fF on Cs's summing plate, beyond their couplings to each other and
to Cs's and Cint's own plates (`signoff sim signoff/sc_integrator.toml integrator_step` at tt and
27 C on the redesigned layout, summed by net). With the gate, Cin is about 111 fF. The output
carries about 240 fF of wiring, so the load is about 840 fF.

    motcap study conductance --cs-ff 288 --cint-ff 576 --load-ff 840 --input-ff 111 --window-ns 7.5

| Window | Cin | Load | Feedback factor | Without assistance | Main OTA with assistance | Main and auxiliary |
|---|---|---|---|---|---|---|
| 10 ns | 27.35 fF | 750 fF | 0.646 | 728.3 uS | 286.2 uS | 343.4 uS |
| 7.5 ns | 111 fF | 840 fF | 0.591 | 1184.8 uS | 457.5 uS | 549.0 uS |

The figure with assistance is 60 % above the one the main OTA was sized with. The input pair gives
727 uS at tt (doc/fc_ota.md), which leaves 1.6 times that figure at tt and less at 125 C. With the
SCA path leaving 10 % instead of 5 % (`--residual 0.10`, which also makes the command exit 1 on its
check of the paper's figures) the main OTA needs 625.8 uS, so the
redesign works on the SCA path's residual rather than on the main OTA.

In this model the error with the paths off over the error with them on is 1/residual, whatever the
conductance, so the locked assist ratio of at least 3 asks that the SCA path leave no more than a third of
the step to the main OTA.

## Not in the model

- The switches' on-resistance, which adds a time constant with each capacitor (at most 0.2 ns by the plan).
- Slewing. The main OTA's tail (121 uA) exceeds each fold current (100 uA), so a large step slews first
  (review row 26).
- The SCA phase's own length, which the paper's equation (2) takes as zero.
- The virtual-ground switches' junctions and wiring, and fc_ota's own output capacitance beyond the 150 fF
  allowance. They will be read from the integrator's extracted layout.
