# Loop model and phase measurement

- The second-order check of `bandwidth_hz` missed the closed-form −3 dB frequency by 0.2%. The code searched for exactly −3.000 dB while the formula is the half-power point (−3.010 dB), which at this slope moves the answer by 0.2%. The search now uses 10·log10(0.5).
- scipy's `pade` warned of an ill-conditioned matrix and failed when given the Taylor series of e^(−sTd) with Td in seconds, because the coefficients span 70 decades. The test now writes the fourth-order Padé coefficients in closed form.
- With the delay line of the time-domain model removed, every model test still passed, so a loop without its sampling delay would have gone unnoticed. We added a comparison of the phase-step response against 1/(1+G) with a Padé delay at 0, 2 and 6 ns, and a check that VCTRL stays put until the delay has passed.
- Doubling the 0.5 ps per cycle drift limit of `lock_figures` passed every test, because the drifting cases used 1 ps per cycle. The drift cases now include ±0.6 ps per cycle, which must read as not locked.
- Pairing each REF edge with its nearest FB edge hides an extra FB edge (a glitch at mid-cycle pairs with nothing). `lock_figures` therefore also counts the FB edges inside the window, and any count other than one per reference cycle reads as not locked.
