* Bench supply, references, bias and common-mode levels, as in the loop benches

.include benches/levels.inc
.param dac_cm={(vrefp_level + vrefn_level) / 2}
.param period=15.625n

Vdd vdd_src 0 dc {vdd}
Rdd vdd_src vdd 0.2
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5 noisy=0
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5 noisy=0
Ibias vdd ibias 10u
