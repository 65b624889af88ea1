# 23 Core drive started at its zero crossing

The first run of the amplitude design bench drove the pins with a sine current that started at zero. Its integral on the pin capacitors left a DC step as large as the swing, which drains only through Rfb, so after 5 ms XI still sat 215 mV above XO at code 15 and the held amplitudes were read from an unsettled circuit. It is the crystal start fault of the first review in another bench. The drive is now a cosine that is released just after the operating point, and the pin levels at code 4 and 270 mV settle within 3 ms to those of the clock bench (XI 214 mV, XO 190 mV).
