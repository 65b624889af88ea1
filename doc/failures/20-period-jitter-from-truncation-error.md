# 20 Period jitter from the truncation error of the transient

## 1 Cause

The first runs of `squarer_drive` gave 50 ns to 65 ns of period deviation, and the same figure with the supply ripple switched off. The output edge of the squarer takes about a nanosecond, and with the default `trtol` ngspice accepted it inside one 50 ns step. The crossing time at 0.9 V was then interpolated across the whole step, which put up to 25 ns of numerical jitter on each edge.

## 2 Fix

The benches set `trtol=1` and `reltol=1e-4` before each transient. Without ripple the period deviation falls to 1 ns, so the figure now measures the squarer. The options are set again after every `reset`, because `reset` restores the defaults and the second and third cases of the bench had kept the old jitter.
