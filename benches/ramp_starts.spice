* ramp starts: at the lower transition the product's 0.6 V, from which the search flips within three
* conversions at every locked corner; at the upper transition a level for each locked corner, told
* apart by its supply, that puts the first search sample about two conversions' rise below clock 1's
* threshold, where the ramp nets as little as 5 mV a conversion at ss
.param lower_start=0.60 upper_start={vdd < 1.75 ? 1.109 : (vdd > 1.85 ? 1.081 : 1.097)}
