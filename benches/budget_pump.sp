budget: pump current noise into a held VCTRL with one switch on
.include fixture.inc
Vam vc vctrl 0
Vhold vctrl 0 {vctrl}
Hsense sense 0 Vam 1
Vin in 0 dc 0 ac 1
Rin in 0 1k

.control
noise v(sense) vin dec {per_decade} {low} {high}
setplot noise1
set wr_singlescale
wrdata pump_noise.txt onoise_spectrum
.endc
.end
