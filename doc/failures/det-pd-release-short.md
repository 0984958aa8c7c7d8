# Release time short on the channel bench

release_time read 49.4 ms at tt on the channel release bench, just below the 50 ms limit, although the detector's own pd_attack bench gave tau_r = 89 ms.

The two benches measure different things. pd_attack fits tau_r to the fall of iED from 0.9 to 0.7 of its level, which is the exponential time constant. The release bench takes the 63 % point of iED itself between the 100 mVpk and 31.6 mVpk levels. For a 10 dB fall that point comes at ln(1 / 0.568) tau_r, about 0.56 tau_r, and earlier still at ff_hot, where the rectifier's idle current lifts the lower level. The release current had been sized for tau_r near 100 ms, which gives about 50 ms on the row.

Fix: the release current is halved to about 13 pA at tt. The NMOS output stack of the middle ratio step is 16 devices instead of 8, and the release stack is 12 devices instead of 11. tau_r from pd_attack is now 197 ms at tt, and release_time reads 110.4, 142.9 and 68.5 ms at tt, ss_cold and ff_hot. The floor of the attack output stage was taken from the same diode and halved with it, which led to the note det-pd-ss-cold-zero-crossing.

Every figure in this note is from the schematic, from `signoff sim signoff/pumla.toml release` and `pd_attack`.
