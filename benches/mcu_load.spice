* ----------------------------------------------------------------------------
* mcu_load.spice  MCU ADC load on each output
* ----------------------------------------------------------------------------
* The most that the datasheet allows on an output, 0.3 pF and 1 pA.
cload_p      outp vssa 0.3p
cload_n      outn vssa 0.3p
iload_p      outp vssa 1p
iload_n      outn vssa 1p
