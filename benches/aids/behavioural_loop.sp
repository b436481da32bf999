behavioural julep loop
.param vdd=0.7 icp=25u kvco=10e9 f0=4e9 v0=0.45 nd=16 rscale=1 cscale=1 cwire=0.15f
.param tstep=40p
* REF with a phase step: REF leads the first FB edge by tstep
Vref ref 0 pulse(0 {vdd} {1n-tstep} 10p 10p 2n 4n)
* VCO phase accumulator, in cycles
Bf 0 phi I = {f0} + {kvco}*(v(vctrl)-{v0})
Cphi phi 0 1
.ic v(phi)={-nd*0.25} v(vctrl)=0.45 v(xlf.nz)=0.45
Bfb fb 0 V = {vdd}*0.5*(1+tanh(20*sin(2*pi*v(phi)/{nd})))
* PFD
Aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
Aup one refd NULL rst up upn dff
Adn one fbd NULL rst dn dnn dff
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
Aone one tieh
.model tieh d_pullup
Arst [up dn] rst and1
.model and1 d_and(rise_delay=20p fall_delay=5p)
Adac [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
* PUMP
Bcp 0 vctrl I = {icp}*(v(upa)-v(dna))/{vdd}
.include ../../ip/lf.sp
Xlf vctrl 0 lf
.options method=trap
.control
tran 5p 600n uic
let fbv = v(fb)
wrdata beh.txt v(ref) v(fb) v(vctrl)
quit
.endc
.end
