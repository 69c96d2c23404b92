* osscpclk jitter bench, the ring and its bias as in the oscillator, shared by the kick and the frozen decks
vvdd vdd 0 dc {vdd} ac 1
vvctrl vctrl 0 {vc}
vband3 band3 0 {floor(band / 8) % 2 * vdd}
vband2 band2 0 {floor(band / 4) % 2 * vdd}
vband1 band1 0 {floor(band / 2) % 2 * vdd}
vband0 band0 0 {band % 2 * vdd}
vpd pd 0 0
