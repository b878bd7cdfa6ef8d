* code pins from .param code, through the tester's 10 kOhm
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode0 code0 t0 10k
rcode1 code1 t1 10k
rcode2 code2 t2 10k
rcode3 code3 t3 10k
rcode4 code4 t4 10k
