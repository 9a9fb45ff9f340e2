* injected charge per volt of vcal: the inj block's MIM (1.14u x 1.145u) at this corner's capacitance
.param cinj={cap_carea*1.14*1.145 + 80e-18*(1.14+1.145)}
.param epv={cinj/1.602e-19}
