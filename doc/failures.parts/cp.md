# Charge pump design failures

## DN current 17% high at mid code

The first cut gave Idn = 29.5 uA at code 16 against Iup = 25.1 uA (tt, 0.45 V, operating point). The DAC branches and the DN sinks sit at a larger drain voltage than the diodes they mirror, so every copy came out high. We widened the NMOS diode from 124 to 145 fins, which put code 16 at 25.1 uA and left the span at 75% to 123% of nominal.

## Dump node pulled off VCTRL by the replica

In the first cut the replica sat on vrep and was precharged through a switch to the dump node. Its mismatch current (up to 12 uA with the main pump at an untrimmed code) flowed through the buffer, whose closed-loop output resistance is about 1/gm, and the dump node sat 30 to 40 mV from VCTRL. That is close to one LSB on vrep. The replica is now steered to the dump node while cal_rst is high and vrep is precharged to VCTRL itself by an idle switch. The buffer tail was also raised to 40 uA.

## Step stalls at the comparator decision

The trim transient stopped with "Timestep too small" at the cal_clk edge, reported on node icp, with method trap and the default tolerances. Raising the tail of the bias diode node did not help. `.option chgtol=1e-16` clears it, because the comparator and latch nodes carry only cwire. The benches set it, and the loop deck will need it too.

## Search lands one LSB low

The MSB-first search keeps the last code at which DN is too weak, so the main pump was left with a residual between 0 and +1 LSB (1.5% at code 15, tt, 0.45 V). The replica sink is now 248 fins against 250 in the main sink, half an LSB weaker, so the search stops at the code nearest the balance.

## Preset cannot settle the filter in 256 ns

With preset high the buffer holds VCTRL, but C1 charges through R with RC = 221 ns at tt and 318 ns at ss, so C1 needs about 1 us to come within 5 mV of vtap whatever drives VCTRL. The five-transistor buffer also has a closed-loop output resistance of about 500 ohms at the preset current, so VCTRL itself stays about 30 mV below a 0.55 V tap at 300 ns (tt). Sensing VCTRL after the preset switch, in place of the dump node, removed the switch drop from the error. A two-stage preset driver is still needed to hold VCTRL within 5 mV, and the release of preset must wait for C1.

## Comparator reads near-balance codes low

Near the balance the comparator returned low with vrep 4 to 6 mV above VCTRL at the strobe (tt and ff, 0.45 V). The input device kicks vrep (about 50 fF) much harder than VCTRL (86 pF), so the comparator carries a systematic offset of a few mV against vrep, about a third of an LSB. At tt and 0.45 V the search stopped at code 15 (residual 1.48%) where code 16 gives -0.04%. This is not fixed yet. A larger vrep swing per LSB or a matched kickback load on the VCTRL input would reduce it.

The same near-balance decisions also stalled the step ("Timestep too small") with a 20 ps maximum step. The trim deck now uses a 5 ps maximum step.

## UP current falls at the top of the window at ss

At ss and 0.55 V, Iup is 22.1 uA, 11.5% below nominal, because the UP source has only about 0.1 V across it. The DN span still covers it (code 0 gives 19.1 uA), so the trim absorbs it, but the pump gain drops there. This is not fixed.
