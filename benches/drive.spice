* Supply, enable and clock through their source impedance

.param ten=1u tclk=1u
vvdd VDD 0 {vdd}
ven en_src 0 PULSE(0 {vdd} {ten} 5n 5n 1 2)
ren en_src EN 1k
vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
rclk clk_src CLK 1k
