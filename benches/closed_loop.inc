* Whole modulator with its bench supply, references, bias and clock

.param period=15.625n
.include benches/levels.inc

* supply, references and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
* the bias current is drawn from the bench supply, so it counts in the power
Ibias vdd ibias {bias_current}

* input source impedance
Rip inp_src inp 50
Rin inn_src inn 50

* 64 MHz clock, first rising edge at T/2
Vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50

Xdut vdd 0 inp inn vrefp vrefn ibias clk bit vouqa_modulator

* decimator input flop and its wire
Cbit bit 0 8f

.include cells/vouqa_modulator.spice
