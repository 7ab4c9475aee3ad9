# Crossing runs

Each block's shortest testbench runs once at the crossings of the supply and temperature ranges with the passives at the opposite extreme, and the 10 mV and 3 mV wake frames run at every corner with the PMIC's bias current at 45 nA and 55 nA, the accuracy limits for the datasheet. The trim search of a frame runs at the nominal 50 nA. A run that stopped or printed no figure is listed as failed. The crossings are ss\_cold\_high (ss, 0 C, 1.32 V, bcs), ff\_hot\_low (ff, 70 C, 1.08 V, wcs), ss\_cold\_bcs (ss, 0 C, 1.08 V, bcs) and ff\_hot\_wcs (ff, 70 C, 1.32 V, wcs). The rectifier's zero-input output must stay below 1 nA, which no locked row states.

Made by `make crossings` on 2026-12-24 17:28 UTC from the schematics.

| bench | where | figure | value | limit | status |
|---|---|---|---|---|---|
| startup | ss_cold_high | startup.settle_us | 105.689 | max 1000 | met |
| squarer_law | ss_cold_high | squarer_law.error_pct | 1.24944 | max 5 | met |
| rectifier_dr4 | ss_cold_high | rectifier_dr4.rect_idle_na | 0.045094 | max 1 | met |
| psr_idle | ss_cold_high | psr_idle.toggles | 0 | max 0 | met |
| stability | ss_cold_high | stability.phase_margin_deg | 43.971 | min 45 | missed |
| startup | ff_hot_low | startup.settle_us | 111.285 | max 1000 | met |
| squarer_law | ff_hot_low | squarer_law.error_pct | 0.902242 | max 5 | met |
| rectifier_dr4 | ff_hot_low | rectifier_dr4.rect_idle_na | 0.648559 | max 1 | met |
| psr_idle | ff_hot_low | psr_idle.toggles | 0 | max 0 | met |
| stability | ff_hot_low | stability.phase_margin_deg | 48.3844 | min 45 | met |
| startup | ss_cold_bcs | startup.settle_us | 109.797 | max 1000 | met |
| squarer_law | ss_cold_bcs | squarer_law.error_pct | 3.40529 | max 5 | met |
| rectifier_dr4 | ss_cold_bcs | rectifier_dr4.rect_idle_na | 0.0314974 | max 1 | met |
| psr_idle | ss_cold_bcs | psr_idle.toggles | 0 | max 0 | met |
| stability | ss_cold_bcs | stability.phase_margin_deg | 44.3216 | min 45 | missed |
| startup | ff_hot_wcs | startup.settle_us | 106.263 | max 1000 | met |
| squarer_law | ff_hot_wcs | squarer_law.error_pct | 0.740159 | max 5 | met |
| rectifier_dr4 | ff_hot_wcs | rectifier_dr4.rect_idle_na | 0.784283 | max 1 | met |
| psr_idle | ff_hot_wcs | psr_idle.toggles | 0 | max 0 | met |
| stability | ff_hot_wcs | stability.phase_margin_deg | 48.1359 | min 45 | met |
| wake frame 10 mV, ibias 45n | tt | wake_10mv.latency_us | -4.25734 | max 2000 | met |
| wake frame 10 mV, ibias 55n | tt | wake_10mv.latency_us | -4.25852 | max 2000 | met |
| wake frame 3 mV, ibias 45n | tt | wake_3mv.wakes | 0 | max 0 | met |
| wake frame 3 mV, ibias 55n | tt | wake_3mv.wakes | 0 | max 0 | met |
| wake frame 10 mV, ibias 45n | slow_cold | wake_10mv.latency_us | -4.25576 | max 2000 | met |
| wake frame 10 mV, ibias 55n | slow_cold | wake_10mv.latency_us | -4.25763 | max 2000 | met |
| wake frame 3 mV, ibias 45n | slow_cold | wake_3mv.wakes | 0 | max 0 | met |
| wake frame 3 mV, ibias 55n | slow_cold | wake_3mv.wakes | 0 | max 0 | met |
| wake frame 10 mV, ibias 45n | fast_hot | wake_10mv.latency_us | -34.7736 | max 2000 | met |
| wake frame 10 mV, ibias 55n | fast_hot | wake_10mv.latency_us | -34.7736 | max 2000 | met |
| wake frame 3 mV, ibias 45n | fast_hot | wake_3mv.wakes | 0 | max 0 | met |
| wake frame 3 mV, ibias 55n | fast_hot | wake_3mv.wakes | 0 | max 0 | met |
