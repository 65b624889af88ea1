# 29 Model held too little amplitude at every code

The first fit of the Verilog-A model took M0 from DC sweeps and the pin network from its admittances at 32.768 kHz, and it met the model's agreement row (2.0 % at tt on the extracted core). In a calibration run at tt, however, the model held 304 mV at code 7 and calibrated at code 7, while the core drive bench of the transistors gives 390 mV at code 7 and 327 mV at code 5. Under the crystal's drive current at code 7 the model's negative resistance fell far faster with amplitude than the transistors' (62 against 87 kOhm at 280 mV, 27 against 51 kOhm at 380 mV).

The cause is the feedback pair. Its conductance between the pins at the crystal frequency, about 29 nS at tt, costs a large share of the negative resistance at small swings, but the pair's current saturates within a few tens of millivolts, so at the held swings it costs almost nothing. A linear conductance in the model charged that loss at every amplitude. The pair also rectifies, which lifts the XI mean above the XO mean by 15 mV at 280 mV and 80 mV at 480 mV.

The model's pair conductance now saturates as a tanh of the pin swing, and a term in the square of the pin difference carries the rectified current. Both are fitted at each corner to one transistor run of the core under the crystal's drive current at code 6 and 300 mV, which costs about 40 s of CPU. With them the tt calibration holds code 5 at 317 mV.
