# DCO bench code edges after 100 ns

## 1. Failure

A dco bench swing run at a 20 ps step stopped advancing at 115 ns and wrote
a run of points all at 1.1500e-07 s, so the waveform reader refused the file
("time is not increasing"). The logs of the 5 ps runs of commit f1b24c0 held
the warning "voltage source vdres0 has non-increasing PWL time points" for
every code input that changed after 100 ns.

## 2. Cause

The code drivers wrote their PWL times with four significant digits. From
100 ns on, an edge at 105 ns and its end 30 ps later both printed as
1.05e-07, so every code change after 100 ns became a step of zero width.
The 5 ps runs passed those steps, and the tuning run's six coarse segments
after 102 ns were driven that way. At 20 ps ngspice stalled on them.

## 3. Fix

The drivers print seven significant digits, so every edge keeps its 30 ps.
The tuning figures that come from the windows before 100 ns (fine_step,
lsb_khz) are unchanged. The coarse segments moved by up to 7 kHz, and
band_overlap_pct, which takes them, from 37.82 to 37.77 % at tt.

## 4. Other finding

A run whose stop time lies on its step grid can end with a second point at
the same time. The waveform reader now drops a point that repeats the time
before it, and still fails on a time that goes backwards.

## 5. Runs

`signoff sim signoff/osarq.toml dco --corner tt` on f1b24c0 (warnings in
the logs) and on the cpu-dco branch, with swing_35 rerun alone at 20 ps in
a scratch folder (build/exp).
