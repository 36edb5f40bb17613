LSB = 2.4 / 1024             # volts, differential
SINE_FREQUENCY = 93.75e3     # Hz, the test sine of the sampling and function rows
CLOCK_PERIOD = 156.25e-9     # s, CLK at 6.4 MHz
