# Supply current against supply and temperature

The idle\_current testbench (`benches/idle_current.sp`) runs at the tt process at every combination of 1.08, 1.2 and 1.32 V and 0, 27 and 70 C through `signoff sim signoff/rubberwake.toml idle_current --corner tt --at vdd=... --at temp=...`. It averages the vdda current at zero input over 1.5 to 2 ms of a transient, apart from the standard-cell load on `det`. Its operating point is reached through ngspice's transient fallback. The current lies between 0.760 and 0.788 uA, against the specification's 1.2 uA at 1.2 V and 27 C.

Made by `make supply_current` on 2026-12-24 23:08 UTC from the squarer and rect\_mirror extracted by signoff from `make layout`, every other cell from its schematic.

| vdd_v | temp_c | ivdda_ua |
|---|---|---|
| 1.08 | 0 | 0.776168 |
| 1.2 | 0 | 0.787855 |
| 1.32 | 0 | 0.788353 |
| 1.08 | 27 | 0.759883 |
| 1.2 | 27 | 0.766669 |
| 1.32 | 27 | 0.774967 |
| 1.08 | 70 | 0.779539 |
| 1.2 | 70 | 0.783072 |
| 1.32 | 70 | 0.787427 |
