# PFD design failures

- The first cut reset the latches from a NAND of the loaded up and dn outputs, followed by an inverter. The reset loop then held five stages, one of them the 1.5 fF output, and the overlap was 36 ps at tt, far above the 20 to 25 ps wanted at ss. The reset is now taken from the light internal nodes ua and da, and rstb acts on the output latch directly, so the loop is three stages.
- With upb made by an inverter after up, the two outputs crossed at 79% of VDD on the rising edge and 21% on the falling edge, because upb trailed up by a whole stage. Both outputs are now two stages from the latch node, up through a transmission gate and an inverter, upb through two inverters.
- A NOR of upn and dnn as the reset gate shortened the loop but made the lagging pulse 5 to 7 ps shorter than the pulses at zero offset. The two series PMOS of the NOR turn on slowly when both inputs fall together, so the reset came later at zero offset than at any other, and the gain between -10 and +10 ps rose to 1.8. The NOR was replaced by a NAND of ua and da, whose series NMOS show the effect far less.
- The first sizing of the internal inverter ua (one fin) left it driving the upb driver, the reset NAND and the latch feedback, and it took 17 ps to rise at tt. It now has three NMOS and four PMOS fins.
- The gain near zero offset is still above one (about 1.4 between -10 and +10 ps at tt, 1.0 from +10 to +50 ps). The leading output falls 1 to 3 ps later than the lagging one, because its internal nodes have settled further toward the rails when the reset arrives. A wider transmission gate moved the inner gain only from 1.39 to 1.29 and lengthened the overlap by 2.4 ps, so it was not kept.
- With one-fin to three-fin output drivers and a 16.5 ps overlap at tt, the lagging and zero-offset pulses peaked at only 0.51 to 0.57 V at tt. The widths at mid-rail looked fine, but the pump switches would not have turned fully on. The drivers were widened to four and six fins and the reset NAND slowed back to three-fin NMOS, which gives full swing (95% of VDD) at tt with a 22 ps overlap. The bench now prints the lowest pulse peak.
- Full swing and the overlap limit at ss still conflict. At ss the overlap is 28.7 ps (above 25 ps) while the lowest peak is only 91% of VDD. A stronger driver set (five and seven fins with four-fin reset NMOS) missed full swing at ss as well.
