# HOKSA design review: findings and where each is shown

One row per finding of the plan's design review (O1 to O5, L1, L4, L5, B1 to B4), then the
cases of the second review of the plan. "Run" names the bench and the signoff item that
shows it; a finding with no run yet names its row in signoff/pending.

| id | finding, in short | test or run | state |
|---|---|---|---|
| O1 | hold-phase .ac and .noise have no DC path at X | benches/stability.sp and benches/noise.sp give X a noiseless 1 Gohm across C_F, check OUT and X against their targets and the output cascodes' saturation, and exit 1 otherwise; [[fault]] stability_no_dc_path removes the resistor and must fail spec:stability_hold | shown by `signoff run` (faults) |
| O2 | settling measured against its own hold's end | benches/settle.sp stretches the hold to 2.1 us, fits the final value over its last 0.8 us, times from CLK's falling crossing at the pin and prints the error at 450 ns; benches/measure.py `settle()` | shown at every corner |
| O3 | inner PMOS mirror unshielded from VDD | cells/hoksa_ota.spice cascodes every PMOS mirror output (xm3c xm4c xm5c xm6c, PCAS referred to VDD); transfer prints offset_mean_mv; the psrr bench shows the supply rejection | benches/ota.sp prints the systematic offset at every corner (row ota_sys_offset, 0.5 mV); rows psrr_10k and psrr_730k at every corner |
| O4 | ADC sampling edge on top of S2 opening | cells/hoksa_clkgen.spice makes HOLD = P2 and not CLK; benches/clkgen.sp prints hold_after_p2_ns and hold_before_p2_ns at every corner (rows clk_hold_after_p2, clk_hold_before_p2); transfer, gain and offset print the ADC capacitor's sample beside OUT | shown at every corner |
| O5 | held-sample benches below ngspice's floor | tight tolerances in every held-sample deck (reltol 1e-5, vntol 1e-7, abstol 1e-14, gear); benches/psrr_known.sp puts a 63.2 uV 10 kHz tone on VIN and must read 50 +- 0.5 dB (row psrr_known_answer), and its run without a tone must hold under 6 uV at 10 kHz (row psrr_known_floor); both use the psrr bench's 100-sample DFT | shown at tt |
| L1 | regular-threshold TGs do not conduct at mid-rail at ss_cold | low-threshold TGs in cells/hoksa_sc.spice; sizing/sweep.py writes the R_on table of each switch and the regular-threshold 5/10 gate at every lock corner and fails over budget; benches/switches.sp, rows s1_ron s2_ron s3_ron | shown at every corner |
| L4 | EN low leaves IBIAS with no path | cells/hoksa_bias.spice steers IBIAS to VSS and pulls NBIAS, NCAS to VSS and PCAS to VDD when EN is low; the bench current source has a compliance (benches/adc_load.spice); the startup bench prints the IBIAS pin while disabled | benches/startup.sp ramps the supply with EN low, prints the IBIAS pin's range while disabled (ibias_dis_v_min, _max) and fails beyond 0.3 V outside the rails; a copy without the steering switch and with an ideal source drove the pin to 53.5 V and failed | shown at every corner |
| L5 | sequencer BIAS_EN needs a clock edge to clear | the sequencer is not built: its rule (asynchronous reset from RST_N; EN or RST_N low clears BIAS_EN, RUN and READY at once) stands in signoff/pending under hoksa_seq | not built |
| B1 | noise budget cannot be met as split | benches/noise.sp: .noise in hold and sample, frozen charge on X, every contribution printed (OTA, S1, S2, S3, ADC switch, bias, supply); sizing/size_ota.py prints the budget | met after two recorded attempts (docs/design-notes.md): C_L 2.5 pF, A3 = 1, NBIAS decoupled; sizing/size_ota.py now uses the kit's measured gamma |
| B2 | output headroom checked at the wrong corner | the gain bench runs at every corner over 0.4 to 1.2 V; benches/ota.sp prints the open-loop gain at OUT = 0.4, 0.8 and 1.2 V and the output stack's margins (row ota_gain_ends, 73 dB); PCAS and NCAS from self-cascodes whose lower devices track temperature | gain_error met; ota_gain_ends unmet at ss_hot and ff_hot, in signoff/pending |
| B3 | offset split breaks the phase margin | the stability bench at every corner; the offset row over 30 fixed seeds | shown at every corner; the ff -40 C crossing is outside CI and not run yet |
| B4 | S2 and the VCM source sit inside the hold loop | S2 sized to under 2 kohm at ss_cold (row s2_ron); the settle bench keeps the 500 ohm VCM source; the model is not built | model: see signoff/pending |

## Second review of the plan

| case | in short | what was run | state |
|---|---|---|---|
| 1 | capacitor mismatch never meets the 0.15 % gain limit | the kit's cap_mim_m3_1 carries area mismatch of 0.47 % um over the square root of area: 0.042 % for one 11.18 um unit, so 0.021 % for a four-unit array and 0.030 % sigma on C_S/C_F; the project row gain_mismatch runs the gain bench over 30 fixed seeds with mismatch on and holds every sample to 0.15 % | row gain_mismatch |
| 2 | the bench ADC switch can hide the amplifier's gain error | gain error, transfer error and offset are judged on OUT 2 ns before HOLD falls with the ADC still connected; the ADC capacitor's sample, the switch's pedestal per level and its gain contribution (adc_switch_gain_pct) are printed apart: at tt the pedestal runs from -6.1 mV at 0.4 V to +9.6 mV at 1.2 V, 2.0 % of gain (gain bench, schematic) | fixed |
