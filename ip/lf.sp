* LOOP FILTER
.subckt lf vctrl vss
* Sized in the sampled loop from the Kvco, pump gain and delays that the model bench measures.
* The preset's step down to vlow limits C1, since the sink slews C1 and takes 877 ns at ss and 0 C.
R1 vctrl nz {490*rscale}  $ 12 MHz at tt for N = 16 with 50 uA of Icp
C1 nz vss {380p*cscale}  $ zero near fc/14 at tt, so ff with its passives at 0.8 peaks under 1.1 dB
C2 vctrl vss {3.2p*cscale}  $ third pole near 100 MHz at tt, eight times the bandwidth
Cw1 nz vss {cwire}
.ends lf
