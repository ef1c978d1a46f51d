opp_trip  over-power trip on a slow load ramp
* ==============================================================================
* opp_trip.sp  OPP high, turn-on at 70 mA, ramp to the FAULT edge
* ==============================================================================
.param vref=1.2
.include benches/opp_trip.spice
.end
