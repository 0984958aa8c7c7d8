# Bench run times

Each ngspice run is single-threaded, so its wall time is close to its CPU time when the cores are not oversubscribed. The figures below are the time from a run's deck being written to its log being last written, in the whole `signoff run signoff/pumla.toml` at commit b8a5515 in the work tree (8 cores, schematic). During that run one more ngspice run (the power-up deck) shared the cores, so the times are a little long. For gainsteps and offset the time is the median of one mismatch sample.

| bench | tt (s) | ss_cold (s) | ff_hot (s) | note |
|---|---|---|---|---|
| law | 365 | killed at 1800 | 331 | ss_cold runs from a transient fallback point |
| step | 284 | killed at 1800 | 254 | ss_cold runs from a transient fallback point |
| thd | 92 | 437 | 87 | |
| noise | 15 | 22 | 14 | |
| dr | 329 | 1229 | 301 | its post stops: THD at the smallest level is above -40 dBc |
| attack | 210 | 180 | 66 | |
| supply | 35 | | | tt only |
| stability | 49 | 62 | 42 | seven operating points, one circuit each |
| startup (reference) | 5 | 4 | 5 | |
| release | 71 | 2 | 57 | ss_cold stops with a time-step fault |
| gainsteps (one sample) | 49 | 91 | 38 | four operating points |
| offset (one sample) | 28 | | | tt only; three operating points |

The whole run took 30.5 min of wall time and 219 CPU min. The ss_cold law and step runs, which signoff stops at its 30-minute limit, set the wall time; everything else had finished after about 28 min. A finished channel transient at tt costs about 1.2 s of CPU per millisecond of a 1 kHz record with trtol = 1.

The channel power-up deck (`signoff sim signoff/pumla.toml channel_startup --corner tt`, two channels, 90 ms) took about 24 min; no row uses it, so CI does not run it.
