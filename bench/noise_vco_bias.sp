* Ormeld oscillator noise: varactor bias nodes with vtune held
.include setup.spice
.include params.spice

* supply, tuning voltage and band bits
Vdd vdd 0 {supply}
Vtune vtune 0 dc {vc} ac 1
Vband0 band0 0 {b0*supply}
Vband1 band1 0 {b1*supply}
Vband2 band2 0 {b2*supply}

* tank nodes held at their mean, vdd, which is a short for the coupling capacitors at every offset of the budget
Vhold_p tank_p 0 {supply}
Vhold_n tank_n 0 {supply}

* oscillator alone, the only noise sources in this deck
Xvco vtune band0 band1 band2 tank_p tank_n vdd 0 vco

* bench current sources for the impedances and, in the second call, the bench sum of the nodes
.include runs.spice
.end
