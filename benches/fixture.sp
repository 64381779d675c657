* Gavot bench fixture

* supplies, vmid through 0.5 Ohm
vdd vdd 0 {vdd}
vmid_src vmid_s 0 {vdd/2}
rmid vmid_s vmid 0.5

* logic supply, and clk at 20 MHz and rst_n from 1.8 V sources with 1 ns edges through 50 Ohm
* rst_n is low for the first 100 ns, as at chip power-up.
vccd vccd_s 0 {vccd}
rvccd vccd_s vccd 0.5
vclk clk_s 0 pulse(0 1.8 25n 1n 1n 24n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 100n 0 101n 1.8)
rrst rst_s rst_n 50

* reference, 20 uA with 10 MOhm beside it
iref 0 iref 20u
rref iref 0 10meg

* logic pins, 5 V levels with 2 ns edges through 1 kOhm
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vg8 g8_s 0 pulse({5*gain8} {5*gain8} 0 2n 2n 1 2)
rg8 g8_s g8 1k
vt4 t4_s 0 pulse({5*bit4} {5*bit4} 0 2n 2n 1 2)
rt4 t4_s trim4 1k
vt3 t3_s 0 pulse({5*bit3} {5*bit3} 0 2n 2n 1 2)
rt3 t3_s trim3 1k
vt2 t2_s 0 pulse({5*bit2} {5*bit2} 0 2n 2n 1 2)
rt2 t2_s trim2 1k
vt1 t1_s 0 pulse({5*bit1} {5*bit1} 0 2n 2n 1 2)
rt1 t1_s trim1 1k
vt0 t0_s 0 pulse({5*bit0} {5*bit0} 0 2n 2n 1 2)
rt0 t0_s trim0 1k
ren en_s en 1k

* transducer element
rel out vmid 1k
cel out vmid 20p

* input through 50 Ohm
rin in_s inp 50
