* CONVERTER UNDER TEST
.include $ROOT/cells/tdc_top.spice

* REFERENCE
* The 1 uA is sunk from the pin, so it is drawn from vdd and counted in power.
Iref iref 0 1u

* CLOCK SOURCES
* 50 ps edges through 500 ohm, as from a column driver.
Rclka clka_source clka 500
Rclkb clkb_source clkb 500
Cclka clka 0 5f
Cclkb clkb 0 5f

xtop clka clkb iref trim0 trim1 trim2 trim3 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 vdd 0 tdc_top
