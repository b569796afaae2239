# Ormeld loop model

The loop model puts real-number SystemVerilog models of Ormeld's analog blocks around the real logic
(`rtl/ormeld_logic.sv`) and runs them in Verilator. Every block parameter comes from one text file, which the fit
writes from the block benches of a corner. The model is event driven. Its state changes at the edges of ref and fb,
at the edges of the pump switches and when the logic changes an output, and between these events the filter is
solved exactly. A start-up to lock takes about 0.4 s, and 100 µs of closed loop about 0.6 s.

| File | Contents |
|---|---|
| `block_params.sv` | Package `block_params`: reads and checks the parameter file |
| `ormeld_reference.sv` | ref and clk_logic |
| `ormeld_pfd_pump.sv` | Phase detector and charge pump |
| `ormeld_vforce.sv` | Control-voltage forcing |
| `ormeld_filter.sv` | Third-order loop filter |
| `ormeld_oscillator.sv` | Oscillator and feedback divider |
| `ormeld_monitor.sv` | Phase monitor and gated fb counter |
| `ormeld_model.sv` | Loop top `ormeld_model` with the logic inside |
| `model_main.sv` | Runner top `model_main` |
| `block_step.sv` | Check top `block_step` for the filter, the forcing and the oscillator |

## Running a start-up

```
python3 py/ormeld/model_run.py --params FILE --n 31 --out DIR
```

This builds `model_main` in `DIR/build` and runs it in `DIR`. The runner resets the logic, writes CTRL with enable,
auto_relock and n_sel, and runs until lock or for 200 µs after reset. It then holds the loop for 2 µs, checks that
lock stays high and prints these figures.

| Figure | Meaning |
|---|---|
| `lock` | 1 if lock came and held for 2 µs |
| `lock_time_us` | Time from the release of rst_n to lock, or `inf` |
| `band`, `code` | Band and pump code that the logic applies |
| `cal_fail`, `no_band` | STATUS bits 2 and 1 |
| `count_minus`, `count_plus` | fb edges that the monitor passed in the gates with cal_dn and with cal_up held on |

Three assertions follow the figures. A failed one stops the run with a non-zero exit and names itself.

| Assertion | Condition |
|---|---|
| `lock_within_100us` | lock within 100 µs of reset, held for 2 µs |
| `band_as_expected` | band equals `expect_band_n31` or `expect_band_n32`, or the close call `expect_band_alt_n31` or `expect_band_alt_n32` (-1 when there is none) |
| `code_within_one` | code within one of `expect_code_n31` or `expect_code_n32`, or of `expect_code_alt_n31` or `expect_code_alt_n32` when the close-call band was kept |

A close call is a second band whose mean count over the search gate lies within one count of the
nearest band's distance from the target: the whole count misses the mean by up to one with the
gate's phase, so the chip's search can keep either.

In Python, `model_run.build(folder)` returns the binary and `model_run.run(binary, params_path, n, folder)` returns
the figures as a dict. `run` raises `ModelError` on a non-zero exit, a missing figure or a line it cannot parse.
Progress lines begin with `model: ` and are skipped.

## Preset runs

A parameter file with `preset 1` starts the loop in override from a given state, as the transistor loop and settle
runs start. The runner writes BAND = `preset_band`, CODE = `preset_code` and then CTRL = enable | override | n_sel
for `preset_n`, with auto_relock off. Until the logic raises pfd_en, the filter is held at `preset_v_ctrl`,
`preset_v_zero` and `preset_v_tune` and the divider is stopped. When pfd_en rises, the filter starts from that state
and the first fb edge is placed `preset_phase_s` after the next ref edge, so the first comparison shows exactly
that error. The model fails if the logic closes the loop with another band or code.

The run ends at model time `stop_s` and writes `phase_error.csv` in the working folder, with one row
`time_ns,error_ps` for each comparison of the detector. The time is the model time of the ref edge, and the error is
the fb edge less that ref edge, positive when fb lags. The runner prints `lock` and `comparisons`.

## Blocks

**Reference.** ref rises at `ref_start_s` + k / `f_ref_hz` (1 ns unless the file gives `ref_start_s`) with a 50 %
duty cycle, and clk_logic toggles on every rising ref edge. Each edge time is computed from its index, so rounding
never accumulates.

**Phase detector and pump.** Two pairs of detector flops run side by side. The first pair gives up and dn to the
monitor: each sets `pfd_delay_s` after its own input edge, and both reset `pfd_reset_s` after the later one. The
second pair switches the pump current, with the later of its two inputs delayed by |σ|. With θ = `static_offset_s`,
r = `pfd_reset_s` and the measured currents at the applied code and vctrl,

σ = θ − e0, with e0 = r (I_dn / I_up − 1) if I_dn ≥ I_up, and e0 = r (1 − I_up / I_dn) otherwise,

so the net charge of a cycle is zero when fb lags ref by θ. The pump current into vctrl is
I_up (up switch or cal_up) − I_dn (dn switch or cal_dn). pfd_en low holds both pairs reset.

I_up and I_dn follow vctrl. Each code and polarity has a line of currents at the held voltages `icp_v{K}`, and the
pump interpolates it linearly at vctrl as the filter last published it, which is at every change of drive and at
every ref edge. Below the first point and above the last the current holds its end value. The fit's points span
vdd/2 ± 0.3 V, which holds the whole control range of every corner, so only an acquisition from a discharged filter
or a rail reaches the held ends. A file without `icp_n` gives each code's Vmid current alone, which then holds at
every vctrl, as in the plan case below.

**Forcing.** While force is high, vctrl sees a Thevenin source `v_mid_v` through a resistance R. R is
`r_force_ohm` with neither select, (`v_mid_v` − `v_minus_v`) / I_dn(14, `v_minus_v`) with cal_dn, and
(`v_plus_v` − `v_mid_v`) / I_up(14, `v_plus_v`) with cal_up, each current taken from the pump's line at the forced
voltage. vctrl therefore settles exactly on the measured V− and V+ with the pump at the calibration code 14, and
moves with the pump current at any other code.

**Filter.** With x = (vctrl, vzero, vtune), C = diag(`c2_f`, `c1_f`, `c3_f` + `c_varactor_f`) and the conductance
matrix G of R1 (vctrl to vzero), R3 (vctrl to vtune) and the forcing conductance g at vctrl,

C dx/dt = −G x + (i_pump + g v_source, 0, 0).

Between events the drive is constant, and the model solves this exactly in the modes of C^−1/2 G C^−1/2, found by
Jacobi rotations. Without forcing one mode is a pure integrator. vtune is handed to the oscillator as
offset + slope t + Σ a_k exp(−λ_k t) for the interval. The pump cannot drive vctrl past a rail: when it would, the
node is held at the rail through 1 Ω until the pump current reverses. The filter starts discharged, except in a
preset run.

**Oscillator and divider.** The tuning curve of each band is a monotone piecewise cubic through the points
`curve_b{B}_v{K}`, `curve_b{B}_f{K}`, with the Fritsch and Butland slopes of `scipy.interpolate.PchipInterpolator`,
so that the local Kv is continuous. Beyond the first and last points the curve continues along its end slopes. The
phase is the integral of f(vtune(t)), taken by three-point Gauss-Legendre quadrature on pieces of at most 0.5 ns.
fb rises when the phase reaches N = 30 + 2 s1 + s0 cycles, taken at the previous rise, and falls after 0.4 N
cycles. Each edge time is refined by Newton steps to well under a femtosecond before it is rounded to the 1 fs time
step. A band that the logic selects must have points in the file, or the run stops. stop_fb keeps fb low while the
oscillator and the count go on.

**Monitor.** flag_up is set when dn rises more than `threshold_up_s` after up, and also when up is still high at a
rising ref edge, which is how a stopped fb shows. flag_dn is set when up rises more than `threshold_dn_s` after dn.
The gate is sampled on the falling fb edge, and each rising fb edge is counted while that sample is high. The count
is a Johnson counter (q1 q0 = 00, 01, 11, 10) with cnt_clk = not q0. clear resets the flags and the counter and
holds them while it is high.

## Parameter file

The names and units are those of the project's model parameter file. The reader is strict, and the run stops with
the file and line for any of these: a line that is not one name and one value, a name outside the format, a name
given twice, a value that is not a plain number (a unit suffix such as `7k` fails), a curve with more points than
its `curve_b{B}_n` or with voltages that do not rise, and a missing or non-positive value that a block needs.
Every code from 0 to 31 needs both pump currents at Vmid, `icp_up_c{C}` and `icp_dn_c{C}`. The pump's table against
vctrl is optional and comes whole.

| Name | Meaning |
|---|---|
| `icp_n` | Number of held voltages, 2 to 16 |
| `icp_v{K}` | Held vctrl of point K, rising with K |
| `icp_up_c{C}_i{K}`, `icp_dn_c{C}_i{K}` | Source current with cal_up and sink current with cal_dn at code C and point K, positive |

A point beyond `icp_n`, a voltage that does not rise and a missing or non-positive current stop the run.
`ref_start_s` is optional.

## Using the model in a bench

Build with `--binary --timing --assert --timescale 1ns/1ps`, with `model/block_params.sv` first, then `rtl/*.sv`
and the other model files. The model's own files set timeunit 1ns and timeprecision 1fs. The timescale option only
gives the logic, which has none, a default, and without it Verilator stops on a mixed-timescale warning.

| Port | Direction | Description |
|---|---|---|
| rst_n | input | Logic reset, active low |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | Register bus, on clk_logic |
| reg_rdata[7:0] | output | Register read data |
| lock | output | Lock flag of the logic |
| clk_logic | output | ref / 2 |
| stop_fb | input | Holds fb low while high |
| flag_up_stuck_low | input | Forces flag_up into the logic low while high |

`ormeld_model` loads the file given as `+params=FILE` at time 0. A bench can instead call the task
`load_params(path)`, and `set_param(name, value)` changes one value during a run (the reference frequency and the
start phase are read once). The logic instance is `digital`. A bench can read these signals of `ormeld_model`.

| Signal | Meaning |
|---|---|
| `phase_error_s`, `compared_ref_s`, `comparisons` | fb less ref of the last comparison, its ref edge time and the number of comparisons. `comparisons` changes after the other two. |
| `v_ctrl_v`, `v_zero_v`, `v_tune_v` | Filter nodes, updated at every change of drive and every ref edge |
| `f_osc_hz`, `divide_ratio` | Oscillator frequency at the last event and the N in use |
| `band`, `code`, `swallow`, `force_mid`, `cal_up`, `cal_dn`, `pfd_en`, `gate`, `clear` | Logic outputs |
| `flag_up`, `flag_dn`, `passed_edges` | Monitor flags, and fb edges counted since the last clear |

## Results

These come from model runs of `tests/cases/model_plan.params`, which holds plan values and not a fit: straight
bands of 400 MHz/V spaced by 110 MHz, 6.25 µA × (10 + code) each way, and 840 Ω of forcing about 0.6 V.

| N | Band | Code | Lock time | count_minus | count_plus |
|---|---|---|---|---|---|
| 31 | 2 | 14 | 74.3 µs | 5922 | 6020 |
| 32 | 4 | 15 | 74.4 µs | 5944 | 6038 |

A preset run of the same case at N = 31 from −200 ps overshoots to 28.1 ps, as the continuous loop of
`py/ormeld/loop.py` does (28.1 ps). The two differ by at most 5.0 ps, in the first 100 ns, because the continuous
loop leaves out the detector's sampling. With the sink 6 % stronger than the source and `static_offset_s` at ±20 ps,
the loop settles on ±20.0 ps. In the block check the filter agrees with the analytic network of the loop analysis
within 1e−13 of its swing, and the fb edges of a bent tuning curve agree with the integral of that curve within
0.001 ps. With a pump table that doubles both currents from 0.5 V up, a preset run that locks at 0.675 V gives the same
phase errors, to 0.001 ps, as a run with twice the plan's currents and no table, and one that locks at 0.4 V
the same as the plan's own. `tests/test_model_run.py` repeats these runs with looser bounds.

## Limits

The model holds no noise, so it gives no jitter. The fb duty cycle is fixed, and the pump's loss of compliance at a
rail is abrupt. The reference frequency cannot change during a run.
