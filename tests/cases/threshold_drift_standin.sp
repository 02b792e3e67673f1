* Stand-in for the threshold drift deck: ideal waves at the level detector's outputs
* la_p swings 100 mV on a 32-UI 1010 preamble from 3 ns and then holds "1". la_n settles
* 10 mV before the preamble's last period, moves by bump at 5 us and back by 13 us, and ends at
* end 13.1 us after the release, straight lines between.
.param vdd=1.8 bump=0 end=0
Vdd vdd 0 {vdd}
Vhr hold_rst 0 PWL(0 {vdd} 2.175n {vdd} 2.225n 0)
Vpre pre 0 PULSE(0 1 3n 200p 200p 600p 1.6n 16)
Vone one 0 PWL(0 0 28.6n 0 28.8n 1)
Blap la_p 0 V = 1.40 - 0.1 * (v(pre) + v(one))
Vlan la_n 0 PWL(0 1.36 20n 1.36 25n 1.35 5u {1.35 + bump} 13u 1.35 13.1022u {1.35 + end}
+ 13.2u {1.35 + end})
Vhold hold 0 1.3
