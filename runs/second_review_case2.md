# Second review, case 2: the loop without Cs

Run on 2026-12-25 at commit 16dcc6c, ngspice 45, schematic of miller_ota (cells/miller_ota.spice) at tt. Bench benches/ota_ac.sp was run twice through quiet_sampler.simulate.run, once as committed (Cload 1 pF) and once with Cload changed to 2 pF to stand for the 1 pF load with a 1 pF Cs still hanging on the output through the closed input switch:

```
.venv/bin/python - <<'PY'
from quiet_sampler import simulate
from quiet_sampler.design import ROOT
deck = (ROOT / "benches/ota_ac.sp").read_text().replace("../cells/miller_ota.spice", str(ROOT / "cells/miller_ota.spice"))
tt = simulate.load()["tt"]
for load in ("1p", "2p"):
    v = simulate.run(deck.replace("Cload out 0 1p", f"Cload out 0 {load}"), tt, f"build/scratch/case2_{load}", ("gbw_mhz", "pm_unity_deg"))
    print(load, round(v["gbw_mhz"], 2), round(v["pm_unity_deg"], 2))
PY
```

| Load | gbw_mhz | pm_unity_deg |
| --- | --- | --- |
| 1 pF | 47.33 | 66.04 |
| 2 pF | 44.23 | 56.10 |

Doubling the capacitance on the output moves the unity-gain phase margin by 10 degrees, from above the 60 degree check to below it. A static track bench whose input switch is off sees the first line while the block works at something near the second, so the case holds for this OTA. The real track loop puts Cs behind the switch's on-resistance, which this run leaves out, so the numbers bound the effect and are not the track-loop margin.
