| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest phase error over the last 20 reference cycles | at most 50 | 20.15 | ps | tt | 20.15 | 20.15 | met on the schematic |
| slack_setup_slow | at least 0 |  | ns |  |  |  | not measured |
| open-loop unity-gain frequency at N = 31 after calibration | at least 1.6, at most 2.4 | 2.0996 | MHz | ss | 2.0317 | 2.0996 | met on the schematic |
| sideband at 200 MHz offset from the control-voltage ripple and the measured oscillator gain | at most -40 |  | dBc |  |  |  | not measured |
| estimate from the noise budget, not a transient noise run | at most 1.5 |  | ps rms |  |  |  | not measured |
| stretch goal for the same estimate | at most 1.1 |  | ps rms |  |  |  | not measured (stretch) |
| least overlap of adjacent bands, as a share of the narrower band | at least 20 | 27.656 | % | ss | 27.656 | 59.899 | met on the schematic |
| differential peak-to-peak swing at 6.4 GHz into 100 fF per side | at least 400 | 618.83 | mV | ss | 618.83 | 1153 | met on the schematic |
| calibration step V+ - V- (forced with cal_up, then with cal_dn) through the real vforce and pump, against 2 x Icp x R1 x the design ratio of Rcal to R1 | at most 5 | 1.435 | % | ss | 0.19798 | 1.435 | met on the schematic |
