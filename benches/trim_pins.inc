* trim code from pins, as .param trim
.param trim=32
btrim5 trim5_s 0 v=v(supply)*(floor(trim/32)-2*floor(trim/64))
btrim4 trim4_s 0 v=v(supply)*(floor(trim/16)-2*floor(trim/32))
btrim3 trim3_s 0 v=v(supply)*(floor(trim/8)-2*floor(trim/16))
btrim2 trim2_s 0 v=v(supply)*(floor(trim/4)-2*floor(trim/8))
btrim1 trim1_s 0 v=v(supply)*(floor(trim/2)-2*floor(trim/4))
btrim0 trim0_s 0 v=v(supply)*(trim-2*floor(trim/2))
rtrim5 trim5_s TRIM5 100
rtrim4 trim4_s TRIM4 100
rtrim3 trim3_s TRIM3 100
rtrim2 trim2_s TRIM2 100
rtrim1 trim1_s TRIM1 100
rtrim0 trim0_s TRIM0 100
