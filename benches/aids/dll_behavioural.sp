deskew DLL behavioural loop: fitted line, gated detector and pump around a real capacitor
.include header.inc
.include behave.inc

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vpreset preset 0 PWL(0 {vdd} {toff} {vdd} {toff+edge} 0)
Vpump pump_en 0 PWL(0 0 {ton} 0 {ton+edge} {vdd})
Vstart start 0 PWL(0 0 {ton} 0 {ton+edge} {vdd})
Vbypass bypass 0 {bypass*vdd}

* INPUT CLOCK
* The input phase is kept in cycles, fin*time plus a PWL step node, so that a bench can move it.
Vstep pstep 0 PWL(0 0 {tstep} 0 {tstep+edge} {pstep})
Bt0 t0 0 V = {vdd}/2*(1 + tanh({sharp}*sin(2*pi*({fin}*time + v(pstep)))))

* LINE
* D(VREGD) is exponential around the preset point, d0 at vmid falling with dscale V a decade of e.
* All taps share the delay of the moment they are read, so a correction reaches every edge in
* flight at once.
Bdelay dline 0 V = {d0}*exp(-(v(vregd) - {vmid})/{dscale})
Bt2 t2 0 V = {vdd}/2*(1 + tanh({sharp}*sin(2*pi*({fin}*(time - v(dline)/4) + v(pstep)))))
Bt4 t4 0 V = {vdd}/2*(1 + tanh({sharp}*sin(2*pi*({fin}*(time - v(dline)/2) + v(pstep)))))
Bt6 t6 0 V = {vdd}/2*(1 + tanh({sharp}*sin(2*pi*({fin}*(time - 3*v(dline)/4) + v(pstep)))))
Bt8 t8 0 V = {vdd}/2*(1 + tanh({sharp}*sin(2*pi*({fin}*(time - v(dline)) + v(pstep)))))
Bline vregd 0 I = {iline}*v(vregd)/{vmid}

* REGULATOR
* One pole from VCTRL to VREGD until the regulator runs on transistors.
Efollow vfol 0 vctrl 0 1
Rfollow vfol vregd 1
Cfollow vregd 0 {1/(6.283185307*fpole)}

* START GATES
* Copy B arms at a falling t8 edge once start is high, so FB's first edge is whole. Copy A arms
* at the falling t0 edge after FB's first edge, so REF never passes the t0 edge that caused it.
Ataps [t0 t8 start bypass] [d0 d8 dstart dbypass] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ainv0 d0 d0b inv
Ainv8 d8 d8b inv
Astartb dstart dstartb inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
Aarmb dstart d8b NULL dstartb armb NULL dff
Aseen one fb NULL dstartb seen NULL dff
Aarma seen d0b NULL dstartb arma NULL dff
.model dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Aone one high
.model high d_pullup
Aopenb [armb dbypass] openb or2
Aopena [arma dbypass] opena or2
.model or2 d_or(rise_delay=1p fall_delay=1p)
Agatefb [d8 openb] fb and2
Agateref [d0 opena] ref and2
.model and2 d_and(rise_delay=1p fall_delay=1p)

* DETECTOR
* A tri-state detector whose reset lasts the transistor detector's measured overlap. It is held
* clear until start, so that with the gates bypassed its first edge is the next t0 edge.
Aup one ref NULL clear up NULL dff
Adn one fb NULL clear dn NULL dff
Arst [up dn] rst anddly
.model anddly d_and(rise_delay={overlap} fall_delay=1p)
Aclear [rst dstartb] clear or2
Apump [up dn ref fb] [upa dna refa fba] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)

* PUMP, PRESET AND CAPACITOR
Bpump 0 vctrl I = {gain}*(v(upa) - v(dna))/{vdd}*v(pump_en)/{vdd}
Vtap vtap 0 {vmid}
Spreset vctrl vtap preset 0 presetsw
.model presetsw sw(vt={vdd/2} vh=0 ron=1k roff=1e12)
Cdcap vctrl 0 {cdcap}

.csparam stop=stop maxstep=maxstep
.ic v(vctrl)={vmid} v(vregd)={vmid}
.options method=trap
.control
tran 0.1p $&stop 0 $&maxstep uic
wrdata behave.txt v(refa) v(fba) v(vctrl) v(dline)
quit
.endc
.end
