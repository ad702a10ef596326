* supply, enable and range pins as in every bench; range high unless a deck alters it
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Vrange rgs 0 {vdd}
Rrange rgs range 1k
