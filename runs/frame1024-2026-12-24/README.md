# make frame1024, 2026-12-24

Command: signoff sim benches/long/frame1024.toml frame1024 --corner tt --at iin=1,4,8,16,31 -j 5 (as make frame1024 runs it, on commit 35edcec), then scripts/frame1024.py. Typical corner, extracted pc_core with the other cells as schematics, five runs of one 1024-clock frame each, run at nice 19 beside other simulations on 8 cores.

```
count_1na = 27  (VINT at the end 520.2 mV, OVER 0)
count_4na = 108  (VINT at the end 503.5 mV, OVER 0)
count_8na = 215  (VINT at the end 512.8 mV, OVER 0)
count_16na = 429  (VINT at the end 558.2 mV, OVER 0)
count_31na = 831  (VINT at the end 596.1 mV, OVER 0)
error_1na = 0.00
error_4na = 0.60
error_8na = 0.40
error_16na = 0.00
error_31na = 0.00
inl_counts = 0.60
```

| Input (nA) | Analysis time (minutes) |
|---|---|
| 1 | 40.5 |
| 4 | 40.9 |
| 8 | 41.3 |
| 16 | 43.0 |
| 31 | 44.2 |

signoff sim itself prints the stretch row inl_typ_1024 as not measured, because each run holds one frame and the endpoint line needs all five; scripts/frame1024.py computes it from the five logs.
