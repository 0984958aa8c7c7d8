# Servo loop and the channel operating point

The one-channel operating point (`X1 vdd 0 vin o1 vcm1 at1 0 0 0 0 0 0 0 pumla_channel` with `.op`,
VIN at 0 V) fails dynamic gmin, true gmin and source stepping at tt, and ngspice falls back to its
transient operating point. That result is not a DC solution: the slow nodes (VS, VB, the floating
gates) are left wherever the short transient put them, for example VOUT at 1.05 V and the vga IG
node at 0.87 V.

The servo was suspected first. The integrator G3 has no DC path at VS and Gm2 is AC coupled, so VOUT
has no DC load besides cascoded outputs. The block benches converged only with a 10 MOhm aid from
VOUT to VCM behind 1 TH. We split the channel to find which part fails. Every run below is a
schematic `.op` at tt from decks in the working folder, with the missing ports held by ideal sources
or ended in NMOS diodes.

| blocks in the deck | VOUT | result |
|---|---|---|
| bias | none | converges directly |
| bias, vga | held at 0.5 V, ISRV held | converges directly |
| bias, servo | held at 0.5 V, ISRV ideal 40 nA | converges directly |
| bias, vga, servo | held at 0.5 V | gmin and source stepping fail |
| bias, vga, servo, servo VCM from an ideal source | held at 0.5 V | converges directly |
| bias, vga, servo | free, 10 MOhm to VCM | gmin and source stepping fail |
| ideal bias sources, vga, servo | free, no aid | gmin stepping fails, source stepping converges, VOUT 498.7 mV |
| whole channel | held at 0.5 V | gmin and source stepping fail |
| whole channel without servo | held at 0.5 V | gmin and source stepping fail |

So the failure is not the servo's DC loop gain alone. The channel without the servo, with VOUT held
by a source, fails the same way, and so does the small set of bias, vga and servo with VOUT held,
where the servo loop is open. An ideal resistor of 50 GOhm or 2 GOhm from VS to VREF (an experiment,
not a circuit change) lowered G3's DC gain to about 30 and 1, and did not change any of these
results. Source stepping appears to fail once the bias block is in the deck, which fits a reference
with a start-up circuit whose state jumps as the supply is stepped. Gmin stepping fails in every
deck that combines the vga's floating-gate networks with the servo, although each converges
without the other.

## What was changed

No circuit change was made for the operating point. The servo fix in this round is the hold
capacitor reference (see the note on the servo driving VOUT into the rail), which matters in
transient and not in `.op`.

## What is still open

- The channel `.op` at tt still falls back to the transient operating point. The parts outside the
  vga and servo (controller, test mux, detector) fail on their own with VOUT held, and need the same
  split by their owners.
- Within the vga and servo the trigger looks numerical, not a missing DC path: the set converges
  when only the servo's VCM comes from an ideal source.

## Resolution

The integrator was replaced by a proportional low-pass and Gm2 now holds VOUT's DC (vga-servo-operating-point).
