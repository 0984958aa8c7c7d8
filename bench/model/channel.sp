PUMLA model agreement: the transistor channel's settled output at 2, 10 and 50 mVpk
* The same record as the law bench's: the tone fades in over 10 ms from the operating point with no tone
* and the level is read over the last 10 cycles of 30 ms. The run folder holds the kit's header, the cells
* (the VGA core extracted where it is drawn), the channel's top level and the bench fixture.
.include header.spice
.include cells.spice
.include pumla_channel.spice
.include fixture.spice
.param amp=2m
BSRC src 0 v = amp * min(time / 10m, 1) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
set noaskquit
foreach mv 2 10 50
  let level = $mv * 1e-3
  alterparam amp = $&level
  reset
  tran 10u 30m 0 10u
  wrdata chan_{$mv}.txt v(vout)
  destroy all
end
.endc
.end
