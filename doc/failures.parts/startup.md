# Start-up bench failures

## Band 0 still drifting at the end of the run

The first tt run reported start_ns_b0 = 7.37 while the ring gave its first full edge 81 ps after rst fell. The ck_div period grew from 510 ps to 650 ps over the 14 ns after release and was still growing by 0.3% a ns at 20 ns. The switch terminals of the band capacitors start at 0 V and charge to VREG through 200 kOhm, so each switched capacitor engages over tens of ns (200 kOhm times 176 fF is 35 ns at tt, 51 ns at ss). The start criterion compares each period with the last ones of the record, so in band 0 it measures this drift and not the ring's own start. We kept the criterion and the cold start as they are, because the drift is real, and the bench now prints the end frequency and the drift beside each start time. The controller enables the regulator for 64 reference cycles before the band search, which covers several of these time constants.

## fb counted with rising edges only

At ss, band 0 runs near 1.1 GHz at the end of the run, so fb has a period near 15 ns and gave one rising edge in the 14 ns after release. The first bench version asked for two rising fb edges and reported a failure although fb had toggled. The check now asks for one rising and one falling fb edge after release.

## Free-running case judged by the start criterion

The first version reported starts_without_rst_b0 = 0 at tt, but the waveform shows the ring running from 4.4 ns with rst held low. The drifting band 0 period never met the start criterion. The case without rst is now judged by ck_div still toggling at the end of the run (8 rising edges after 6 ns, the last within 2 ns of the end).

## fb toggles while ck_div is static

During power-up the divider output toggles with no clock. At tt in band 0 fb rose every 0.43 ns from 1.0 ns to 5.7 ns while ck_div sat at 0.70 V, and at ss fb rose four times between 1.1 ns and 2.6 ns while the divide-by-2 output ck2 rose only once. We did not trace the cause inside the divider. The bench counts fb edges only after rst falls, and the controller must not count fb before the ring runs.
