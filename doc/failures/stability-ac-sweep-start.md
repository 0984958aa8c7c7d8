# VGA loop at forced 1x at ss_cold: no usable AC solution

With the extracted VGA core in the channel, the stability bench printed a VGA margin of 0.74 deg at forced 1x at ss_cold. The loop gain jumped between 0 and 280 dB from one frequency to the next over the whole sweep, so no margin could be read. The schematic core gave 89.1 deg in the same state.

Cause: the sweep started at 0.01 Hz. A deck with the same circuit and state gave a smooth loop gain when swept from 1 Hz and the broken one when swept from 0.01 Hz, with the same operating point either way. Other pivot tolerances, KLU and a shunt on the break node had not helped.

Fix: the VGA and controller loops are swept from 1 Hz, more than two decades below their lowest crossover (about 500 Hz, controller at ss_cold). The servo loop crosses at 0.76 Hz at ss_cold and is still swept from 0.01 Hz. `signoff sim signoff/pumla.toml stability --corner ss_cold` (extracted core) now prints 88.9 deg at forced 1x and 118.5 deg at the clamp, and the tt and ff_hot figures did not move.

The servo loop later met the same fault. With the rectifier and detector back to the cells of 63670fe, the CI run on a clean clone of 68f4801 printed a servo margin of 0.54 deg at forced 1x at ss_cold, swept from 0.01 Hz. Swept from 0.1 Hz, a decade below its 0.76 Hz crossover, `signoff sim signoff/pumla.toml stability` gives 133.0 and 157.9 deg at ss_cold, 130.1 and 150.3 deg at tt and 126.8 and 143.1 deg at ff_hot. From 0.03 Hz it still failed.
