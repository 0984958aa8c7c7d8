# Bench run times

Each ngspice run is single-threaded, so its wall time is close to its CPU time when the cores are not oversubscribed. The figures below are the time from a run's deck being written to its log being last written, in the whole `signoff run signoff/pumla.toml` on a clean export of commit 4db1b7d (8 cores, extracted VGA core, spice options reltol = 1e-3, vntol = 10 uV, trtol = 0.1). Other development runs shared the machine during that run, so the times are a little long. For gainsteps and offset the time is the median of the 30 mismatch samples.

| bench | tt (s) | ss_cold (s) | ff_hot (s) | note |
|---|---|---|---|---|
| law | 396 | 410 | 294 | seven levels |
| step | 320 | 328 | 240 | three steps |
| thd | 108 | 110 | 86 | |
| noise | 12 | 13 | 11 | |
| dr | 282 | 318 | 217 | stretch row only |
| attack | 192 | 175 | 78 | |
| supply | 46 | | | tt only |
| stability | 53 | 60 | 49 | seven operating points, one circuit each |
| startup (reference) | 4 | 5 | 5 | |
| release | 85 | 122 | 68 | |
| gainsteps (one sample) | 43 | 61 | 46 | four operating points |
| offset (one sample) | 33 | | | tt only; three operating points |

Benches added since, timed as single runs with other runs sharing the machine (commit 0413abb):

| bench | tt | ss_cold | ff_hot | note |
|---|---|---|---|---|
| model | 231 s | 254 s | 188 s | whole signoff sim in `make model-records`; three block decks (ctl 6 s, det 15 s, vga 43 s at tt), the model in Icarus, then the channel at 2, 10 and 50 mVpk (about 175 s at tt) |
| sequence | 10 min | | | tt as a single run; the other corners run in the sign-off |
| ctl_alpha | 3 s | | | the controller_alpha row; the planted attenuator slip reruns it at every corner |

The channel run took 20.6 min of wall time and 161 CPU min, and the VGA core's run 1.9 min. Since every ss_cold operating point now converges, the ss_cold records take about as long as the tt ones, where before they ran from a transient fallback point into signoff's 30-minute limit. reltol = 1e-3 with trtol = 0.1 also made the law bench at tt about three times faster than reltol = 1e-4 with trtol = 1, at the same figures within 0.03 dB (channel-operating-point). `make check` runs the two configurations side by side.

The channel power-up deck (`signoff sim signoff/pumla.toml channel_startup --corner tt`, two channels, 90 ms) took about 24 min before this session's changes and was not rerun; no row uses it, so CI does not run it.

The `.ci/run` on a clean clone of 24e16e9 took 31.8 min, over the 30 min allowed. Its spec rows took 1608 s and its fault runs 294 s, almost all of it the law bench rerun on the controller's attenuator slip, because fault runs start only after the spec rows. The three sequence runs (529 to 594 s each) started last, 987 to 1027 s into the run, and set its end. The bench runs summed to 199 CPU min, 24.9 min on 8 cores if packed perfectly. The attenuator slip is now caught by the controller_alpha row on the 3 s ctl_alpha bench, and its fault run took 12 s in the next `.ci/run`, on a clean clone of 3a53718. That run still took 31.1 min (spec rows 1846 s, 222 CPU min), because signoff starts the benches in the order of the rows in the locked limits, not in the order of the configuration. The gain-step samples (77 CPU min) fill the cores until about 1080 s, and the three sequence runs start then and set the end.

The sequence bench's solver grid now starts at 20 ms, when RST_N rises, instead of at 0 (failure note sequence-grid). As single runs on a scratch copy this took the bench from about 600 s to 508, 463 and 485 s at tt, ss_cold and ff_hot, with the same figures. The `.ci/run` on a clean clone of 778e636 then took 24.7 min (spec rows 1468 s, fault runs 10 s, empty HOME, 8 cores), with the same figures as at 24e16e9 and controller_alpha met at every corner.

In the second cut of the VGA and servo the thd bench records to 150 ms and the dr bench to 180 ms, and
the law bench is one 210 ms staircase. The whole `signoff run signoff/pumla.toml` on a clone of
c17066a took 25.1 min of wall time and 191 CPU min on 8 cores, with no other runs on the machine.
The `.ci/run` on a clean clone of 0cae42d (empty HOME, 8 cores) exited 0 in 1731 s, 28.9 min, with
the same figures as that run. It is within the 30 minutes with little to spare, and the thd, dr and
law benches' longer records are most of the rise.
