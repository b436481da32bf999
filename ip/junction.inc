* DIFFUSION CAPACITANCE
* The kit's cards carry no junction capacitance. Its extracted INVx1_ASAP7_75t_L puts about
* 0.11 fF to ground and 0.08 fF to the input on a 3+3-fin output, 0.032 fF a fin, rounded up here.
.param cjfin=0.035f
