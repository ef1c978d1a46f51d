* ==============================================================================
* fixture.spice  sources, ADC and load around the channel
* ==============================================================================
* The testbench defines the ideal set nodes (vin_set, dvdd_set, en_set,
* test_set, c4_set .. c0_set, lset) and instantiates the channel as xdut.

* ------------------------------------------------------------------------------
* Supplies and logic drivers
* ------------------------------------------------------------------------------
rvin   vin_set  vin   10m
* Pin decoupling
cvin   vin      0     1n
rdvdd  dvdd_set dvdd  1
ren    en_set   en    100
rtest  test_set test  100
rc4    c4_set   c4    100
rc3    c3_set   c3    100
rc2    c2_set   c2    100
rc1    c1_set   c1    100
rc0    c0_set   c0    100
ropp   opp_set  opp   100
* Bandgap output behind its source resistance
rvref  vref_set vref  10k

* ------------------------------------------------------------------------------
* Reference currents
* ------------------------------------------------------------------------------
iibias 0 ibias 10u
iitrip itrip 0 {itrip}

* ------------------------------------------------------------------------------
* ADC input on ISENSE
* ------------------------------------------------------------------------------
vadc adc 0 1.2
radc adc isense 1k
cadc isense 0 2p

* ------------------------------------------------------------------------------
* Pixel-array load
* ------------------------------------------------------------------------------
* The sink loses its current below 0.3 V. The 10 mohm is the series
* resistance of the 100 nF, not a path across VOUT.
bload vout 0 i = v(lset) * max(0, min(1, v(vout) / 0.3))
cload vout esr 100n
resr  esr  0   10m
cfault fault 0 20f
