* Standard surroundings of the LNA, less the source and the resonator

.param code=16 en=1

vdd vdd 0 {vdd}
ibias vdd ibias 50u

xenv port_p port_n g_p g_n s_p s_n lna_input_env
xmixer out_p out_n mixer_load

* code bits at 0 V or VDD, through 10 kohm
vcode0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbit0 c0 b0 code_bit
xbit1 c1 b1 code_bit
xbit2 c2 b2 code_bit
xbit3 c3 b3 code_bit
xbit4 c4 b4 code_bit

* enable at VDD (en=1) or 0 V (en=0), through 10 kohm like the code bits
ven en_drive 0 {vdd*en}
xen en_drive en code_bit
