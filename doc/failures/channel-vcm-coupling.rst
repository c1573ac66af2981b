Bias noise coupled into vcm through A2's input pair
===================================================

The first run of the noise bench on the whole channel (`signoff sim signoff/cortia.toml noise --corner tt`, schematic) gave 313 fA/rtHz at tt and 70 C, against 4 fA/rtHz and 12 nV/rtHz for the integrator and the differentiator on their own benches. The noise analysis with per-device contributions showed the mirrors of the bias cell and A2's own bias devices on top, although a tail current source is common mode to the pair.

The cause is the reference. vcm leaves the bias cell through a pseudo-resistor filter, so at 10 kHz it is a 1.25 pF node of about 13 MOhm. The tail current's noise moves A2's tail node, and the 3.2 pF gate capacitance of the pfet_01v8_lvt input device couples most of that into vcm. vcm reaches the output one to one. With vcm held by a 1 uF capacitor in a trial run, the input noise fell to 43 fA/rtHz.

A2's tail and second-stage bias is now filtered below 1 kHz by a pseudo-resistor and a 1.25 pF capacitor to vdd, which removes the bias mirrors' noise. The tail device is four times longer for its own flicker noise, and vcm's capacitor is 2.45 pF. The input noise at tt and 70 C then fell to about 49 fA/rtHz in the same bench at tt (schematic), with the reset path not yet finished. The filter's own pseudo-resistor then showed up at ff and 70 C, where its conductance is highest and its noise through 2.45 pF gave 27 nV/rtHz at the output. The vcm pair is now four times longer (l=16), which brought the input noise there from 63.9 to 57.8 fA/rtHz in a rerun of that deck at ff and 70 C with only the pair changed (schematic). The vcmi and vref pairs stay at l=4, because at ss and 0 C a longer pair falls towards the simulator's gmin.

The same coupling exists at A1's vcmi, where it is referred to the input through the differentiator and stays below 1 fA/rtHz.
