rx_slicer bench: PMOS-input StrongARM with SR latch, 3.5 GHz clock
* inputs: CTLE-like source (1 kohm, 6 fF) at common mode 0.141*rscale V (the CTLE output CM follows rscale);
* references: DAC-like source (36 kohm, 30 fF) at 0.2*vdd V (the DAC CM follows vdd)
* signoff supplies models, .temp, .param vdd rscale cscale wload and the rx_slicer netlist.
* Clock: 3.5 GHz (285.714 ps), 0 to vdd, 15 ps ramps, through 100 ohm; first rising edge at 100 ps. The inputs
* change half a period before each rising edge (20 ps ramps) and hold across it. Differential input of xdut per
* cycle k (decision at edge k): k = 0-7: +-20 mV alternating (clock-to-q on k = 4-7, the worse of q rising and
* falling; energy over the same four cycles); k = 8-21: +-10, 5, 2, 1, 0.5, 0.25, 0.1 mV pairs (sensitivity: the
* smallest magnitude down to which every pair is decided right, q sampled half a period after the edge);
* k = 22: -20 mV, k = 23-43: ramp -2 to +2 mV in 0.2 mV steps; k = 44: +20 mV, k = 45-65: ramp +2 to -2 mV
* (offset = mean of the two flip points, hysteresis = their difference). xdut2 has refp - refn = +80 mV and its
* input ramps 40 to 120 mV and back in 2 mV steps (k = 2-42 and 44-84): the effective threshold it prints shows
* the threshold gain when the reference CM (0.2 vdd) and the signal CM (0.141 rscale V) differ.
* Loads: a flop input (inverter pmos nfin=2 / nmos nfin=2) on q and qb.
vdd vdd 0 {vdd}
vclk ckg 0 pulse(0 {vdd} 100.000p 15p 15p 127.857p 285.714p)
Rclk ckg clk 100
vcmi cmi 0 {0.141*rscale}
vip ipg cmi pwl(
+ 0.000p 10.0000m 242.857p 10.0000m 262.857p -10.0000m 528.571p -10.0000m 548.571p 10.0000m 814.285p 10.0000m
+ 834.285p -10.0000m 1099.999p -10.0000m 1119.999p 10.0000m 1385.713p 10.0000m 1405.713p -10.0000m 1671.427p -10.0000m
+ 1691.427p 10.0000m 1957.141p 10.0000m 1977.141p -10.0000m 2242.855p -10.0000m 2262.855p 5.0000m 2528.569p 5.0000m
+ 2548.569p -5.0000m 2814.283p -5.0000m 2834.283p 2.5000m 3099.997p 2.5000m 3119.997p -2.5000m 3385.711p -2.5000m
+ 3405.711p 1.0000m 3671.425p 1.0000m 3691.425p -1.0000m 3957.139p -1.0000m 3977.139p 0.5000m 4242.853p 0.5000m
+ 4262.853p -0.5000m 4528.567p -0.5000m 4548.567p 0.2500m 4814.281p 0.2500m 4834.281p -0.2500m 5099.995p -0.2500m
+ 5119.995p 0.1250m 5385.709p 0.1250m 5405.709p -0.1250m 5671.423p -0.1250m 5691.423p 0.0500m 5957.137p 0.0500m
+ 5977.137p -0.0500m 6242.851p -0.0500m 6262.851p -10.0000m 6528.565p -10.0000m 6548.565p -1.0000m 6814.279p -1.0000m
+ 6834.279p -0.9000m 7099.993p -0.9000m 7119.993p -0.8000m 7385.707p -0.8000m 7405.707p -0.7000m 7671.421p -0.7000m
+ 7691.421p -0.6000m 7957.135p -0.6000m 7977.135p -0.5000m 8242.849p -0.5000m 8262.849p -0.4000m 8528.563p -0.4000m
+ 8548.563p -0.3000m 8814.277p -0.3000m 8834.277p -0.2000m 9099.991p -0.2000m 9119.991p -0.1000m 9385.705p -0.1000m
+ 9405.705p 0.0000m 9671.419p 0.0000m 9691.419p 0.1000m 9957.133p 0.1000m 9977.133p 0.2000m 10242.847p 0.2000m
+ 10262.847p 0.3000m 10528.561p 0.3000m 10548.561p 0.4000m 10814.275p 0.4000m 10834.275p 0.5000m 11099.989p 0.5000m
+ 11119.989p 0.6000m 11385.703p 0.6000m 11405.703p 0.7000m 11671.417p 0.7000m 11691.417p 0.8000m 11957.131p 0.8000m
+ 11977.131p 0.9000m 12242.845p 0.9000m 12262.845p 1.0000m 12528.559p 1.0000m 12548.559p 10.0000m 12814.273p 10.0000m
+ 12834.273p 1.0000m 13099.987p 1.0000m 13119.987p 0.9000m 13385.701p 0.9000m 13405.701p 0.8000m 13671.415p 0.8000m
+ 13691.415p 0.7000m 13957.129p 0.7000m 13977.129p 0.6000m 14242.843p 0.6000m 14262.843p 0.5000m 14528.557p 0.5000m
+ 14548.557p 0.4000m 14814.271p 0.4000m 14834.271p 0.3000m 15099.985p 0.3000m 15119.985p 0.2000m 15385.699p 0.2000m
+ 15405.699p 0.1000m 15671.413p 0.1000m 15691.413p -0.0000m 15957.127p -0.0000m 15977.127p -0.1000m 16242.841p -0.1000m
+ 16262.841p -0.2000m 16528.555p -0.2000m 16548.555p -0.3000m 16814.269p -0.3000m 16834.269p -0.4000m 17099.983p -0.4000m
+ 17119.983p -0.5000m 17385.697p -0.5000m 17405.697p -0.6000m 17671.411p -0.6000m 17691.411p -0.7000m 17957.125p -0.7000m
+ 17977.125p -0.8000m 18242.839p -0.8000m 18262.839p -0.9000m 18528.553p -0.9000m 18548.553p -1.0000m 18814.267p -1.0000m
+ 18834.267p 0.0000m 19099.981p 0.0000m 19119.981p 0.0000m 19385.695p 0.0000m 19405.695p 0.0000m 19671.409p 0.0000m
+ 19691.409p 0.0000m 19957.123p 0.0000m 19977.123p 0.0000m 20242.837p 0.0000m 20262.837p 0.0000m 20528.551p 0.0000m
+ 20548.551p 0.0000m 20814.265p 0.0000m 20834.265p 0.0000m 21099.979p 0.0000m 21119.979p 0.0000m 21385.693p 0.0000m
+ 21405.693p 0.0000m 21671.407p 0.0000m 21691.407p 0.0000m 21957.121p 0.0000m 21977.121p 0.0000m 22242.835p 0.0000m
+ 22262.835p 0.0000m 22528.549p 0.0000m 22548.549p 0.0000m 22814.263p 0.0000m 22834.263p 0.0000m 23099.977p 0.0000m
+ 23119.977p 0.0000m 23385.691p 0.0000m 23405.691p 0.0000m 23671.405p 0.0000m 23691.405p 0.0000m 23957.119p 0.0000m
+ 23977.119p 0.0000m)
vin ing cmi pwl(
+ 0.000p -10.0000m 242.857p -10.0000m 262.857p 10.0000m 528.571p 10.0000m 548.571p -10.0000m 814.285p -10.0000m
+ 834.285p 10.0000m 1099.999p 10.0000m 1119.999p -10.0000m 1385.713p -10.0000m 1405.713p 10.0000m 1671.427p 10.0000m
+ 1691.427p -10.0000m 1957.141p -10.0000m 1977.141p 10.0000m 2242.855p 10.0000m 2262.855p -5.0000m 2528.569p -5.0000m
+ 2548.569p 5.0000m 2814.283p 5.0000m 2834.283p -2.5000m 3099.997p -2.5000m 3119.997p 2.5000m 3385.711p 2.5000m
+ 3405.711p -1.0000m 3671.425p -1.0000m 3691.425p 1.0000m 3957.139p 1.0000m 3977.139p -0.5000m 4242.853p -0.5000m
+ 4262.853p 0.5000m 4528.567p 0.5000m 4548.567p -0.2500m 4814.281p -0.2500m 4834.281p 0.2500m 5099.995p 0.2500m
+ 5119.995p -0.1250m 5385.709p -0.1250m 5405.709p 0.1250m 5671.423p 0.1250m 5691.423p -0.0500m 5957.137p -0.0500m
+ 5977.137p 0.0500m 6242.851p 0.0500m 6262.851p 10.0000m 6528.565p 10.0000m 6548.565p 1.0000m 6814.279p 1.0000m
+ 6834.279p 0.9000m 7099.993p 0.9000m 7119.993p 0.8000m 7385.707p 0.8000m 7405.707p 0.7000m 7671.421p 0.7000m
+ 7691.421p 0.6000m 7957.135p 0.6000m 7977.135p 0.5000m 8242.849p 0.5000m 8262.849p 0.4000m 8528.563p 0.4000m
+ 8548.563p 0.3000m 8814.277p 0.3000m 8834.277p 0.2000m 9099.991p 0.2000m 9119.991p 0.1000m 9385.705p 0.1000m
+ 9405.705p -0.0000m 9671.419p -0.0000m 9691.419p -0.1000m 9957.133p -0.1000m 9977.133p -0.2000m 10242.847p -0.2000m
+ 10262.847p -0.3000m 10528.561p -0.3000m 10548.561p -0.4000m 10814.275p -0.4000m 10834.275p -0.5000m 11099.989p -0.5000m
+ 11119.989p -0.6000m 11385.703p -0.6000m 11405.703p -0.7000m 11671.417p -0.7000m 11691.417p -0.8000m 11957.131p -0.8000m
+ 11977.131p -0.9000m 12242.845p -0.9000m 12262.845p -1.0000m 12528.559p -1.0000m 12548.559p -10.0000m 12814.273p -10.0000m
+ 12834.273p -1.0000m 13099.987p -1.0000m 13119.987p -0.9000m 13385.701p -0.9000m 13405.701p -0.8000m 13671.415p -0.8000m
+ 13691.415p -0.7000m 13957.129p -0.7000m 13977.129p -0.6000m 14242.843p -0.6000m 14262.843p -0.5000m 14528.557p -0.5000m
+ 14548.557p -0.4000m 14814.271p -0.4000m 14834.271p -0.3000m 15099.985p -0.3000m 15119.985p -0.2000m 15385.699p -0.2000m
+ 15405.699p -0.1000m 15671.413p -0.1000m 15691.413p 0.0000m 15957.127p 0.0000m 15977.127p 0.1000m 16242.841p 0.1000m
+ 16262.841p 0.2000m 16528.555p 0.2000m 16548.555p 0.3000m 16814.269p 0.3000m 16834.269p 0.4000m 17099.983p 0.4000m
+ 17119.983p 0.5000m 17385.697p 0.5000m 17405.697p 0.6000m 17671.411p 0.6000m 17691.411p 0.7000m 17957.125p 0.7000m
+ 17977.125p 0.8000m 18242.839p 0.8000m 18262.839p 0.9000m 18528.553p 0.9000m 18548.553p 1.0000m 18814.267p 1.0000m
+ 18834.267p -0.0000m 19099.981p -0.0000m 19119.981p -0.0000m 19385.695p -0.0000m 19405.695p -0.0000m 19671.409p -0.0000m
+ 19691.409p -0.0000m 19957.123p -0.0000m 19977.123p -0.0000m 20242.837p -0.0000m 20262.837p -0.0000m 20528.551p -0.0000m
+ 20548.551p -0.0000m 20814.265p -0.0000m 20834.265p -0.0000m 21099.979p -0.0000m 21119.979p -0.0000m 21385.693p -0.0000m
+ 21405.693p -0.0000m 21671.407p -0.0000m 21691.407p -0.0000m 21957.121p -0.0000m 21977.121p -0.0000m 22242.835p -0.0000m
+ 22262.835p -0.0000m 22528.549p -0.0000m 22548.549p -0.0000m 22814.263p -0.0000m 22834.263p -0.0000m 23099.977p -0.0000m
+ 23119.977p -0.0000m 23385.691p -0.0000m 23405.691p -0.0000m 23671.405p -0.0000m 23691.405p -0.0000m 23957.119p -0.0000m
+ 23977.119p -0.0000m)
Rip ipg inp 1k
Rin ing inn 1k
Cip inp 0 6f
Cin inn 0 6f
vcmr cmr 0 {0.2*vdd}
Rrp cmr refp 36k
Rrn cmr refn 36k
Crp refp 0 30f
Crn refn 0 30f
xdut inp inn refp refn clk q qb vdd 0 rx_slicer
* second slicer: references at +80 mV (refp - refn), inputs ramped across 80 mV
vdd2 vdd2 0 {vdd}
vip2 ipg2 cmi pwl(
+ 0.000p 0.0000m 242.857p 0.0000m 262.857p 0.0000m 528.571p 0.0000m 548.571p 20.0000m 814.285p 20.0000m
+ 834.285p 21.0000m 1099.999p 21.0000m 1119.999p 22.0000m 1385.713p 22.0000m 1405.713p 23.0000m 1671.427p 23.0000m
+ 1691.427p 24.0000m 1957.141p 24.0000m 1977.141p 25.0000m 2242.855p 25.0000m 2262.855p 26.0000m 2528.569p 26.0000m
+ 2548.569p 27.0000m 2814.283p 27.0000m 2834.283p 28.0000m 3099.997p 28.0000m 3119.997p 29.0000m 3385.711p 29.0000m
+ 3405.711p 30.0000m 3671.425p 30.0000m 3691.425p 31.0000m 3957.139p 31.0000m 3977.139p 32.0000m 4242.853p 32.0000m
+ 4262.853p 33.0000m 4528.567p 33.0000m 4548.567p 34.0000m 4814.281p 34.0000m 4834.281p 35.0000m 5099.995p 35.0000m
+ 5119.995p 36.0000m 5385.709p 36.0000m 5405.709p 37.0000m 5671.423p 37.0000m 5691.423p 38.0000m 5957.137p 38.0000m
+ 5977.137p 39.0000m 6242.851p 39.0000m 6262.851p 40.0000m 6528.565p 40.0000m 6548.565p 41.0000m 6814.279p 41.0000m
+ 6834.279p 42.0000m 7099.993p 42.0000m 7119.993p 43.0000m 7385.707p 43.0000m 7405.707p 44.0000m 7671.421p 44.0000m
+ 7691.421p 45.0000m 7957.135p 45.0000m 7977.135p 46.0000m 8242.849p 46.0000m 8262.849p 47.0000m 8528.563p 47.0000m
+ 8548.563p 48.0000m 8814.277p 48.0000m 8834.277p 49.0000m 9099.991p 49.0000m 9119.991p 50.0000m 9385.705p 50.0000m
+ 9405.705p 51.0000m 9671.419p 51.0000m 9691.419p 52.0000m 9957.133p 52.0000m 9977.133p 53.0000m 10242.847p 53.0000m
+ 10262.847p 54.0000m 10528.561p 54.0000m 10548.561p 55.0000m 10814.275p 55.0000m 10834.275p 56.0000m 11099.989p 56.0000m
+ 11119.989p 57.0000m 11385.703p 57.0000m 11405.703p 58.0000m 11671.417p 58.0000m 11691.417p 59.0000m 11957.131p 59.0000m
+ 11977.131p 60.0000m 12242.845p 60.0000m 12262.845p 80.0000m 12528.559p 80.0000m 12548.559p 60.0000m 12814.273p 60.0000m
+ 12834.273p 59.0000m 13099.987p 59.0000m 13119.987p 58.0000m 13385.701p 58.0000m 13405.701p 57.0000m 13671.415p 57.0000m
+ 13691.415p 56.0000m 13957.129p 56.0000m 13977.129p 55.0000m 14242.843p 55.0000m 14262.843p 54.0000m 14528.557p 54.0000m
+ 14548.557p 53.0000m 14814.271p 53.0000m 14834.271p 52.0000m 15099.985p 52.0000m 15119.985p 51.0000m 15385.699p 51.0000m
+ 15405.699p 50.0000m 15671.413p 50.0000m 15691.413p 49.0000m 15957.127p 49.0000m 15977.127p 48.0000m 16242.841p 48.0000m
+ 16262.841p 47.0000m 16528.555p 47.0000m 16548.555p 46.0000m 16814.269p 46.0000m 16834.269p 45.0000m 17099.983p 45.0000m
+ 17119.983p 44.0000m 17385.697p 44.0000m 17405.697p 43.0000m 17671.411p 43.0000m 17691.411p 42.0000m 17957.125p 42.0000m
+ 17977.125p 41.0000m 18242.839p 41.0000m 18262.839p 40.0000m 18528.553p 40.0000m 18548.553p 39.0000m 18814.267p 39.0000m
+ 18834.267p 38.0000m 19099.981p 38.0000m 19119.981p 37.0000m 19385.695p 37.0000m 19405.695p 36.0000m 19671.409p 36.0000m
+ 19691.409p 35.0000m 19957.123p 35.0000m 19977.123p 34.0000m 20242.837p 34.0000m 20262.837p 33.0000m 20528.551p 33.0000m
+ 20548.551p 32.0000m 20814.265p 32.0000m 20834.265p 31.0000m 21099.979p 31.0000m 21119.979p 30.0000m 21385.693p 30.0000m
+ 21405.693p 29.0000m 21671.407p 29.0000m 21691.407p 28.0000m 21957.121p 28.0000m 21977.121p 27.0000m 22242.835p 27.0000m
+ 22262.835p 26.0000m 22528.549p 26.0000m 22548.549p 25.0000m 22814.263p 25.0000m 22834.263p 24.0000m 23099.977p 24.0000m
+ 23119.977p 23.0000m 23385.691p 23.0000m 23405.691p 22.0000m 23671.405p 22.0000m 23691.405p 21.0000m 23957.119p 21.0000m
+ 23977.119p 20.0000m)
vin2 ing2 cmi pwl(
+ 0.000p -0.0000m 242.857p -0.0000m 262.857p -0.0000m 528.571p -0.0000m 548.571p -20.0000m 814.285p -20.0000m
+ 834.285p -21.0000m 1099.999p -21.0000m 1119.999p -22.0000m 1385.713p -22.0000m 1405.713p -23.0000m 1671.427p -23.0000m
+ 1691.427p -24.0000m 1957.141p -24.0000m 1977.141p -25.0000m 2242.855p -25.0000m 2262.855p -26.0000m 2528.569p -26.0000m
+ 2548.569p -27.0000m 2814.283p -27.0000m 2834.283p -28.0000m 3099.997p -28.0000m 3119.997p -29.0000m 3385.711p -29.0000m
+ 3405.711p -30.0000m 3671.425p -30.0000m 3691.425p -31.0000m 3957.139p -31.0000m 3977.139p -32.0000m 4242.853p -32.0000m
+ 4262.853p -33.0000m 4528.567p -33.0000m 4548.567p -34.0000m 4814.281p -34.0000m 4834.281p -35.0000m 5099.995p -35.0000m
+ 5119.995p -36.0000m 5385.709p -36.0000m 5405.709p -37.0000m 5671.423p -37.0000m 5691.423p -38.0000m 5957.137p -38.0000m
+ 5977.137p -39.0000m 6242.851p -39.0000m 6262.851p -40.0000m 6528.565p -40.0000m 6548.565p -41.0000m 6814.279p -41.0000m
+ 6834.279p -42.0000m 7099.993p -42.0000m 7119.993p -43.0000m 7385.707p -43.0000m 7405.707p -44.0000m 7671.421p -44.0000m
+ 7691.421p -45.0000m 7957.135p -45.0000m 7977.135p -46.0000m 8242.849p -46.0000m 8262.849p -47.0000m 8528.563p -47.0000m
+ 8548.563p -48.0000m 8814.277p -48.0000m 8834.277p -49.0000m 9099.991p -49.0000m 9119.991p -50.0000m 9385.705p -50.0000m
+ 9405.705p -51.0000m 9671.419p -51.0000m 9691.419p -52.0000m 9957.133p -52.0000m 9977.133p -53.0000m 10242.847p -53.0000m
+ 10262.847p -54.0000m 10528.561p -54.0000m 10548.561p -55.0000m 10814.275p -55.0000m 10834.275p -56.0000m 11099.989p -56.0000m
+ 11119.989p -57.0000m 11385.703p -57.0000m 11405.703p -58.0000m 11671.417p -58.0000m 11691.417p -59.0000m 11957.131p -59.0000m
+ 11977.131p -60.0000m 12242.845p -60.0000m 12262.845p -80.0000m 12528.559p -80.0000m 12548.559p -60.0000m 12814.273p -60.0000m
+ 12834.273p -59.0000m 13099.987p -59.0000m 13119.987p -58.0000m 13385.701p -58.0000m 13405.701p -57.0000m 13671.415p -57.0000m
+ 13691.415p -56.0000m 13957.129p -56.0000m 13977.129p -55.0000m 14242.843p -55.0000m 14262.843p -54.0000m 14528.557p -54.0000m
+ 14548.557p -53.0000m 14814.271p -53.0000m 14834.271p -52.0000m 15099.985p -52.0000m 15119.985p -51.0000m 15385.699p -51.0000m
+ 15405.699p -50.0000m 15671.413p -50.0000m 15691.413p -49.0000m 15957.127p -49.0000m 15977.127p -48.0000m 16242.841p -48.0000m
+ 16262.841p -47.0000m 16528.555p -47.0000m 16548.555p -46.0000m 16814.269p -46.0000m 16834.269p -45.0000m 17099.983p -45.0000m
+ 17119.983p -44.0000m 17385.697p -44.0000m 17405.697p -43.0000m 17671.411p -43.0000m 17691.411p -42.0000m 17957.125p -42.0000m
+ 17977.125p -41.0000m 18242.839p -41.0000m 18262.839p -40.0000m 18528.553p -40.0000m 18548.553p -39.0000m 18814.267p -39.0000m
+ 18834.267p -38.0000m 19099.981p -38.0000m 19119.981p -37.0000m 19385.695p -37.0000m 19405.695p -36.0000m 19671.409p -36.0000m
+ 19691.409p -35.0000m 19957.123p -35.0000m 19977.123p -34.0000m 20242.837p -34.0000m 20262.837p -33.0000m 20528.551p -33.0000m
+ 20548.551p -32.0000m 20814.265p -32.0000m 20834.265p -31.0000m 21099.979p -31.0000m 21119.979p -30.0000m 21385.693p -30.0000m
+ 21405.693p -29.0000m 21671.407p -29.0000m 21691.407p -28.0000m 21957.121p -28.0000m 21977.121p -27.0000m 22242.835p -27.0000m
+ 22262.835p -26.0000m 22528.549p -26.0000m 22548.549p -25.0000m 22814.263p -25.0000m 22834.263p -24.0000m 23099.977p -24.0000m
+ 23119.977p -23.0000m 23385.691p -23.0000m 23405.691p -22.0000m 23671.405p -22.0000m 23691.405p -21.0000m 23957.119p -21.0000m
+ 23977.119p -20.0000m)
Rip2 ipg2 inp2 1k
Rin2 ing2 inn2 1k
Cip2 inp2 0 6f
Cin2 inn2 0 6f
vrp2 rpg2 cmr 40m
vrn2 rng2 cmr -40m
Rrp2 rpg2 refp2 36k
Rrn2 rng2 refn2 36k
Crp2 refp2 0 30f
Crn2 refn2 0 30f
xdut2 inp2 inn2 refp2 refn2 clk q2 qb2 vdd2 0 rx_slicer
Nlq3 lq2 q2 vdd2 vdd2 pmos_slvt l=20n nfin=2
Nlq4 lq2 q2 0 0 nmos_slvt l=20n nfin=2
Nlb3 lb2 qb2 vdd2 vdd2 pmos_slvt l=20n nfin=2
Nlb4 lb2 qb2 0 0 nmos_slvt l=20n nfin=2
* next stage: a flop input on each output (inverter pmos nfin=2 / nmos nfin=2)
Nlq1 lq q vdd vdd pmos_slvt l=20n nfin=2
Nlq2 lq q 0 0 nmos_slvt l=20n nfin=2
Nlb1 lb qb vdd vdd pmos_slvt l=20n nfin=2
Nlb2 lb qb 0 0 nmos_slvt l=20n nfin=2
.tran 1p 24385.7p 0 1p
.control
set noaskquit
run
let vdv = v(vdd)[1]
let vh = vdv/2

meas tran tc4 trig v(clk) val=$&vh rise=1 from=1237.856p targ v(q) val=$&vh rise=1 from=1237.856p
meas tran tc5 trig v(clk) val=$&vh rise=1 from=1523.570p targ v(q) val=$&vh fall=1 from=1523.570p
meas tran tc6 trig v(clk) val=$&vh rise=1 from=1809.284p targ v(q) val=$&vh rise=1 from=1809.284p
meas tran tc7 trig v(clk) val=$&vh rise=1 from=2094.998p targ v(q) val=$&vh fall=1 from=2094.998p
let c2q = tc4
if tc5 gt c2q
 let c2q = tc5
end
if tc6 gt c2q
 let c2q = tc6
end
if tc7 gt c2q
 let c2q = tc7
end
let c2q = c2q*1e12
echo "clock_to_q_ps = $&c2q" ; 
meas tran qdd integ i(vdd) from=1242.856p to=2385.712p
let efj = -qdd*vdv/4*1e15
let iua = -qdd/(4*285.714e-12)*1e6
echo "energy_per_decision_fj = $&efj"
echo "supply_current_ua = $&iua"
linearize v(q) v(q2) v(vdd)
let vh = v(vdd)[1]/2
let sens = 1
let okall = 1
let qs8 = v(q)[2529]
if (qs8 gt vh) ne 1
 let okall = 0
end
let qs9 = v(q)[2814]
if (qs9 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 10.0
end
let qs10 = v(q)[3100]
if (qs10 gt vh) ne 1
 let okall = 0
end
let qs11 = v(q)[3386]
if (qs11 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 5.0
end
let qs12 = v(q)[3671]
if (qs12 gt vh) ne 1
 let okall = 0
end
let qs13 = v(q)[3957]
if (qs13 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 2.0
end
let qs14 = v(q)[4243]
if (qs14 gt vh) ne 1
 let okall = 0
end
let qs15 = v(q)[4529]
if (qs15 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 1.0
end
let qs16 = v(q)[4814]
if (qs16 gt vh) ne 1
 let okall = 0
end
let qs17 = v(q)[5100]
if (qs17 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 0.5
end
let qs18 = v(q)[5386]
if (qs18 gt vh) ne 1
 let okall = 0
end
let qs19 = v(q)[5671]
if (qs19 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 0.25
end
let qs20 = v(q)[5957]
if (qs20 gt vh) ne 1
 let okall = 0
end
let qs21 = v(q)[6243]
if (qs21 gt vh) ne 0
 let okall = 0
end
if okall
 let sens = 0.1
end
echo "sensitivity_mv = $&sens"
let kup = -1
let kdn = -1
let qu23 = v(q)[6814]
if (kup lt 0) and (qu23 gt vh)
 let kup = 0
end
let qd45 = v(q)[13100]
if (kdn lt 0) and (qd45 lt vh)
 let kdn = 0
end
let qu24 = v(q)[7100]
if (kup lt 0) and (qu24 gt vh)
 let kup = 1
end
let qd46 = v(q)[13386]
if (kdn lt 0) and (qd46 lt vh)
 let kdn = 1
end
let qu25 = v(q)[7386]
if (kup lt 0) and (qu25 gt vh)
 let kup = 2
end
let qd47 = v(q)[13671]
if (kdn lt 0) and (qd47 lt vh)
 let kdn = 2
end
let qu26 = v(q)[7671]
if (kup lt 0) and (qu26 gt vh)
 let kup = 3
end
let qd48 = v(q)[13957]
if (kdn lt 0) and (qd48 lt vh)
 let kdn = 3
end
let qu27 = v(q)[7957]
if (kup lt 0) and (qu27 gt vh)
 let kup = 4
end
let qd49 = v(q)[14243]
if (kdn lt 0) and (qd49 lt vh)
 let kdn = 4
end
let qu28 = v(q)[8243]
if (kup lt 0) and (qu28 gt vh)
 let kup = 5
end
let qd50 = v(q)[14529]
if (kdn lt 0) and (qd50 lt vh)
 let kdn = 5
end
let qu29 = v(q)[8529]
if (kup lt 0) and (qu29 gt vh)
 let kup = 6
end
let qd51 = v(q)[14814]
if (kdn lt 0) and (qd51 lt vh)
 let kdn = 6
end
let qu30 = v(q)[8814]
if (kup lt 0) and (qu30 gt vh)
 let kup = 7
end
let qd52 = v(q)[15100]
if (kdn lt 0) and (qd52 lt vh)
 let kdn = 7
end
let qu31 = v(q)[9100]
if (kup lt 0) and (qu31 gt vh)
 let kup = 8
end
let qd53 = v(q)[15386]
if (kdn lt 0) and (qd53 lt vh)
 let kdn = 8
end
let qu32 = v(q)[9386]
if (kup lt 0) and (qu32 gt vh)
 let kup = 9
end
let qd54 = v(q)[15671]
if (kdn lt 0) and (qd54 lt vh)
 let kdn = 9
end
let qu33 = v(q)[9671]
if (kup lt 0) and (qu33 gt vh)
 let kup = 10
end
let qd55 = v(q)[15957]
if (kdn lt 0) and (qd55 lt vh)
 let kdn = 10
end
let qu34 = v(q)[9957]
if (kup lt 0) and (qu34 gt vh)
 let kup = 11
end
let qd56 = v(q)[16243]
if (kdn lt 0) and (qd56 lt vh)
 let kdn = 11
end
let qu35 = v(q)[10243]
if (kup lt 0) and (qu35 gt vh)
 let kup = 12
end
let qd57 = v(q)[16529]
if (kdn lt 0) and (qd57 lt vh)
 let kdn = 12
end
let qu36 = v(q)[10529]
if (kup lt 0) and (qu36 gt vh)
 let kup = 13
end
let qd58 = v(q)[16814]
if (kdn lt 0) and (qd58 lt vh)
 let kdn = 13
end
let qu37 = v(q)[10814]
if (kup lt 0) and (qu37 gt vh)
 let kup = 14
end
let qd59 = v(q)[17100]
if (kdn lt 0) and (qd59 lt vh)
 let kdn = 14
end
let qu38 = v(q)[11100]
if (kup lt 0) and (qu38 gt vh)
 let kup = 15
end
let qd60 = v(q)[17386]
if (kdn lt 0) and (qd60 lt vh)
 let kdn = 15
end
let qu39 = v(q)[11386]
if (kup lt 0) and (qu39 gt vh)
 let kup = 16
end
let qd61 = v(q)[17671]
if (kdn lt 0) and (qd61 lt vh)
 let kdn = 16
end
let qu40 = v(q)[11671]
if (kup lt 0) and (qu40 gt vh)
 let kup = 17
end
let qd62 = v(q)[17957]
if (kdn lt 0) and (qd62 lt vh)
 let kdn = 17
end
let qu41 = v(q)[11957]
if (kup lt 0) and (qu41 gt vh)
 let kup = 18
end
let qd63 = v(q)[18243]
if (kdn lt 0) and (qd63 lt vh)
 let kdn = 18
end
let qu42 = v(q)[12243]
if (kup lt 0) and (qu42 gt vh)
 let kup = 19
end
let qd64 = v(q)[18529]
if (kdn lt 0) and (qd64 lt vh)
 let kdn = 19
end
let qu43 = v(q)[12529]
if (kup lt 0) and (qu43 gt vh)
 let kup = 20
end
let qd65 = v(q)[18814]
if (kdn lt 0) and (qd65 lt vh)
 let kdn = 20
end
let vup = -2 + 0.2*kup
let vdn = 2 - 0.2*kdn
let offs = (vup + vdn)/2
let hyst = vup - vdn
echo "offset_mv = $&offs"
echo "hysteresis_mv = $&hyst"
let kup2 = -1
let kdn2 = -1
let qv2 = v(q2)[814]
if (kup2 lt 0) and (qv2 gt vh)
 let kup2 = 0
end
let qw44 = v(q2)[12814]
if (kdn2 lt 0) and (qw44 lt vh)
 let kdn2 = 0
end
let qv3 = v(q2)[1100]
if (kup2 lt 0) and (qv3 gt vh)
 let kup2 = 1
end
let qw45 = v(q2)[13100]
if (kdn2 lt 0) and (qw45 lt vh)
 let kdn2 = 1
end
let qv4 = v(q2)[1386]
if (kup2 lt 0) and (qv4 gt vh)
 let kup2 = 2
end
let qw46 = v(q2)[13386]
if (kdn2 lt 0) and (qw46 lt vh)
 let kdn2 = 2
end
let qv5 = v(q2)[1671]
if (kup2 lt 0) and (qv5 gt vh)
 let kup2 = 3
end
let qw47 = v(q2)[13671]
if (kdn2 lt 0) and (qw47 lt vh)
 let kdn2 = 3
end
let qv6 = v(q2)[1957]
if (kup2 lt 0) and (qv6 gt vh)
 let kup2 = 4
end
let qw48 = v(q2)[13957]
if (kdn2 lt 0) and (qw48 lt vh)
 let kdn2 = 4
end
let qv7 = v(q2)[2243]
if (kup2 lt 0) and (qv7 gt vh)
 let kup2 = 5
end
let qw49 = v(q2)[14243]
if (kdn2 lt 0) and (qw49 lt vh)
 let kdn2 = 5
end
let qv8 = v(q2)[2529]
if (kup2 lt 0) and (qv8 gt vh)
 let kup2 = 6
end
let qw50 = v(q2)[14529]
if (kdn2 lt 0) and (qw50 lt vh)
 let kdn2 = 6
end
let qv9 = v(q2)[2814]
if (kup2 lt 0) and (qv9 gt vh)
 let kup2 = 7
end
let qw51 = v(q2)[14814]
if (kdn2 lt 0) and (qw51 lt vh)
 let kdn2 = 7
end
let qv10 = v(q2)[3100]
if (kup2 lt 0) and (qv10 gt vh)
 let kup2 = 8
end
let qw52 = v(q2)[15100]
if (kdn2 lt 0) and (qw52 lt vh)
 let kdn2 = 8
end
let qv11 = v(q2)[3386]
if (kup2 lt 0) and (qv11 gt vh)
 let kup2 = 9
end
let qw53 = v(q2)[15386]
if (kdn2 lt 0) and (qw53 lt vh)
 let kdn2 = 9
end
let qv12 = v(q2)[3671]
if (kup2 lt 0) and (qv12 gt vh)
 let kup2 = 10
end
let qw54 = v(q2)[15671]
if (kdn2 lt 0) and (qw54 lt vh)
 let kdn2 = 10
end
let qv13 = v(q2)[3957]
if (kup2 lt 0) and (qv13 gt vh)
 let kup2 = 11
end
let qw55 = v(q2)[15957]
if (kdn2 lt 0) and (qw55 lt vh)
 let kdn2 = 11
end
let qv14 = v(q2)[4243]
if (kup2 lt 0) and (qv14 gt vh)
 let kup2 = 12
end
let qw56 = v(q2)[16243]
if (kdn2 lt 0) and (qw56 lt vh)
 let kdn2 = 12
end
let qv15 = v(q2)[4529]
if (kup2 lt 0) and (qv15 gt vh)
 let kup2 = 13
end
let qw57 = v(q2)[16529]
if (kdn2 lt 0) and (qw57 lt vh)
 let kdn2 = 13
end
let qv16 = v(q2)[4814]
if (kup2 lt 0) and (qv16 gt vh)
 let kup2 = 14
end
let qw58 = v(q2)[16814]
if (kdn2 lt 0) and (qw58 lt vh)
 let kdn2 = 14
end
let qv17 = v(q2)[5100]
if (kup2 lt 0) and (qv17 gt vh)
 let kup2 = 15
end
let qw59 = v(q2)[17100]
if (kdn2 lt 0) and (qw59 lt vh)
 let kdn2 = 15
end
let qv18 = v(q2)[5386]
if (kup2 lt 0) and (qv18 gt vh)
 let kup2 = 16
end
let qw60 = v(q2)[17386]
if (kdn2 lt 0) and (qw60 lt vh)
 let kdn2 = 16
end
let qv19 = v(q2)[5671]
if (kup2 lt 0) and (qv19 gt vh)
 let kup2 = 17
end
let qw61 = v(q2)[17671]
if (kdn2 lt 0) and (qw61 lt vh)
 let kdn2 = 17
end
let qv20 = v(q2)[5957]
if (kup2 lt 0) and (qv20 gt vh)
 let kup2 = 18
end
let qw62 = v(q2)[17957]
if (kdn2 lt 0) and (qw62 lt vh)
 let kdn2 = 18
end
let qv21 = v(q2)[6243]
if (kup2 lt 0) and (qv21 gt vh)
 let kup2 = 19
end
let qw63 = v(q2)[18243]
if (kdn2 lt 0) and (qw63 lt vh)
 let kdn2 = 19
end
let qv22 = v(q2)[6529]
if (kup2 lt 0) and (qv22 gt vh)
 let kup2 = 20
end
let qw64 = v(q2)[18529]
if (kdn2 lt 0) and (qw64 lt vh)
 let kdn2 = 20
end
let qv23 = v(q2)[6814]
if (kup2 lt 0) and (qv23 gt vh)
 let kup2 = 21
end
let qw65 = v(q2)[18814]
if (kdn2 lt 0) and (qw65 lt vh)
 let kdn2 = 21
end
let qv24 = v(q2)[7100]
if (kup2 lt 0) and (qv24 gt vh)
 let kup2 = 22
end
let qw66 = v(q2)[19100]
if (kdn2 lt 0) and (qw66 lt vh)
 let kdn2 = 22
end
let qv25 = v(q2)[7386]
if (kup2 lt 0) and (qv25 gt vh)
 let kup2 = 23
end
let qw67 = v(q2)[19386]
if (kdn2 lt 0) and (qw67 lt vh)
 let kdn2 = 23
end
let qv26 = v(q2)[7671]
if (kup2 lt 0) and (qv26 gt vh)
 let kup2 = 24
end
let qw68 = v(q2)[19671]
if (kdn2 lt 0) and (qw68 lt vh)
 let kdn2 = 24
end
let qv27 = v(q2)[7957]
if (kup2 lt 0) and (qv27 gt vh)
 let kup2 = 25
end
let qw69 = v(q2)[19957]
if (kdn2 lt 0) and (qw69 lt vh)
 let kdn2 = 25
end
let qv28 = v(q2)[8243]
if (kup2 lt 0) and (qv28 gt vh)
 let kup2 = 26
end
let qw70 = v(q2)[20243]
if (kdn2 lt 0) and (qw70 lt vh)
 let kdn2 = 26
end
let qv29 = v(q2)[8529]
if (kup2 lt 0) and (qv29 gt vh)
 let kup2 = 27
end
let qw71 = v(q2)[20529]
if (kdn2 lt 0) and (qw71 lt vh)
 let kdn2 = 27
end
let qv30 = v(q2)[8814]
if (kup2 lt 0) and (qv30 gt vh)
 let kup2 = 28
end
let qw72 = v(q2)[20814]
if (kdn2 lt 0) and (qw72 lt vh)
 let kdn2 = 28
end
let qv31 = v(q2)[9100]
if (kup2 lt 0) and (qv31 gt vh)
 let kup2 = 29
end
let qw73 = v(q2)[21100]
if (kdn2 lt 0) and (qw73 lt vh)
 let kdn2 = 29
end
let qv32 = v(q2)[9386]
if (kup2 lt 0) and (qv32 gt vh)
 let kup2 = 30
end
let qw74 = v(q2)[21386]
if (kdn2 lt 0) and (qw74 lt vh)
 let kdn2 = 30
end
let qv33 = v(q2)[9671]
if (kup2 lt 0) and (qv33 gt vh)
 let kup2 = 31
end
let qw75 = v(q2)[21671]
if (kdn2 lt 0) and (qw75 lt vh)
 let kdn2 = 31
end
let qv34 = v(q2)[9957]
if (kup2 lt 0) and (qv34 gt vh)
 let kup2 = 32
end
let qw76 = v(q2)[21957]
if (kdn2 lt 0) and (qw76 lt vh)
 let kdn2 = 32
end
let qv35 = v(q2)[10243]
if (kup2 lt 0) and (qv35 gt vh)
 let kup2 = 33
end
let qw77 = v(q2)[22243]
if (kdn2 lt 0) and (qw77 lt vh)
 let kdn2 = 33
end
let qv36 = v(q2)[10529]
if (kup2 lt 0) and (qv36 gt vh)
 let kup2 = 34
end
let qw78 = v(q2)[22529]
if (kdn2 lt 0) and (qw78 lt vh)
 let kdn2 = 34
end
let qv37 = v(q2)[10814]
if (kup2 lt 0) and (qv37 gt vh)
 let kup2 = 35
end
let qw79 = v(q2)[22814]
if (kdn2 lt 0) and (qw79 lt vh)
 let kdn2 = 35
end
let qv38 = v(q2)[11100]
if (kup2 lt 0) and (qv38 gt vh)
 let kup2 = 36
end
let qw80 = v(q2)[23100]
if (kdn2 lt 0) and (qw80 lt vh)
 let kdn2 = 36
end
let qv39 = v(q2)[11386]
if (kup2 lt 0) and (qv39 gt vh)
 let kup2 = 37
end
let qw81 = v(q2)[23386]
if (kdn2 lt 0) and (qw81 lt vh)
 let kdn2 = 37
end
let qv40 = v(q2)[11671]
if (kup2 lt 0) and (qv40 gt vh)
 let kup2 = 38
end
let qw82 = v(q2)[23671]
if (kdn2 lt 0) and (qw82 lt vh)
 let kdn2 = 38
end
let qv41 = v(q2)[11957]
if (kup2 lt 0) and (qv41 gt vh)
 let kup2 = 39
end
let qw83 = v(q2)[23957]
if (kdn2 lt 0) and (qw83 lt vh)
 let kdn2 = 39
end
let qv42 = v(q2)[12243]
if (kup2 lt 0) and (qv42 gt vh)
 let kup2 = 40
end
let qw84 = v(q2)[24243]
if (kdn2 lt 0) and (qw84 lt vh)
 let kdn2 = 40
end
let thr80 = ((40 + 2*kup2) + (120 - 2*kdn2))/2
echo "threshold_at_80mv_ref_mv = $&thr80"
.endc
.end
