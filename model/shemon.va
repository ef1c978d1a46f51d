// ==============================================================================
// shemon.va  behavioural model of the shemon channel
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module shemon(VIN, VOUT, VSS, DVDD, EN, FAULT, TEST, CODE4, CODE3, CODE2, CODE1,
              CODE0, ISENSE, IBIAS, ITRIP, OPP, VREF);

    inout VIN, VOUT, VSS, DVDD, EN, FAULT, TEST, CODE4, CODE3, CODE2, CODE1,
          CODE0, ISENSE, IBIAS, ITRIP, OPP, VREF;
    electrical VIN, VOUT, VSS, DVDD, EN, FAULT, TEST, CODE4, CODE3, CODE2, CODE1,
               CODE0, ISENSE, IBIAS, ITRIP, OPP, VREF;

    // gate (1 V on), comparator and latch states, each 0 to 1 V
    electrical gate, trip, latch;

    // sense path, referred to ISENSE
    parameter real gain       = 1.0e-3  from (0:inf);   // A per A of load
    parameter real offset     = 0.0;                    // A at zero load
    parameter real quad       = 0.0;                    // A per A^2 of load
    parameter real lambda     = 0.0;                    // 1/V of ISENSE above vfit
    parameter real vfit       = 1.1;                    // V at ISENSE where gain holds
    parameter real dac_unit   = 5.0e-6  from (0:inf);   // A per code step

    // switch
    parameter real ron        = 0.4     from (0:inf);   // ohm, VIN to VOUT
    // tau_gate is not fitted. 12 us gives 30 mA into 100 nF at 3.6 V, the
    // soft start's limit, so a turn-on at 70 mA of load does not trip.
    parameter real tau_gate   = 12.0e-6 from (0:inf);   // s
    parameter real knee       = 0.1e-3  from (0:inf);   // V, clamp width
    parameter real goff       = 1.0e-9  from [0:inf);   // S, switch off

    // comparator, referred to its 1:10 copy
    parameter real copy       = 0.1     from (0:inf);   // copy per A of ISENSE
    parameter real threshold  = 1.0     from (0:inf);   // rising trip per A of ITRIP
    parameter real hysteresis = 0.8e-6  from [0:inf);   // A, fall below rise
    parameter real delay      = 0.1e-6  from (0:inf);   // s, to half swing
    parameter real width      = 2.0e-9  from (0:inf);   // A, decision width

    // over-power reference, a share of the over-current one
    parameter real vref_nominal   = 1.2 from (0:inf);   // V at VREF
    parameter real vin_nominal    = 3.3 from (0:inf);   // V at VIN
    parameter real vrc_gain       = 1.0 from (0:inf);   // at the nominal VIN and VREF
    parameter real vrc_slope      = 0.0;                // 1/V of VIN above vin_nominal
    parameter real vrc_vref_slope = 0.0;                // 1/V of VREF above vref_nominal

    // pins
    parameter real r_itrip    = 80.0e3  from (0:inf);   // ohm, PMOS diode on ITRIP
    parameter real r_ibias    = 70.0e3  from (0:inf);   // ohm, NMOS diode on IBIAS
    parameter real r_logic    = 1.0e3   from (0:inf);   // ohm, FAULT driver
    parameter real tau_latch  = 10.0e-9 from (0:inf);   // s

    real drive, dvdd, en_on, test_on, opp_on, code, itrip, load, sense, dac, cmp;
    real vin_level, vref_level, power_share, reference;
    real trip_target, set, reset, hold, latch_target;

    analog function real logic;
        input v, supply;
        real v, supply;
        logic = 0.5 * (1.0 + tanh((v - 0.5 * supply) / 0.03));
    endfunction

    analog begin

        // logic inputs on DVDD, held off while DVDD is below 0.6 V
        dvdd    = V(DVDD, VSS);
        en_on   = logic(V(EN, VSS), dvdd) * logic(dvdd, 1.2);
        test_on = logic(V(TEST, VSS), dvdd) * logic(dvdd, 1.2);
        opp_on  = logic(V(OPP, VSS), dvdd) * logic(dvdd, 1.2);
        code    = 16 * logic(V(CODE4, VSS), dvdd) + 8 * logic(V(CODE3, VSS), dvdd)
                + 4 * logic(V(CODE2, VSS), dvdd) + 2 * logic(V(CODE1, VSS), dvdd)
                + logic(V(CODE0, VSS), dvdd);

        // reference pins
        I(VIN, ITRIP)  <+ V(VIN, ITRIP) / r_itrip;
        I(IBIAS, VSS)  <+ V(IBIAS, VSS) / r_ibias;
        itrip = max(V(VIN, ITRIP) / r_itrip, 0.0);

        // first-order gate, on by EN, off by the latch
        I(gate, VSS) <+ V(gate, VSS) - en_on * (1.0 - V(latch, VSS));
        I(gate, VSS) <+ tau_gate * ddt(V(gate, VSS));

        // switch as Ron under the gate
        // Ron is fed from VIN scaled by the gate state, so VOUT follows the gate
        // and the turn-on current into a load capacitance C is C VIN / tau_gate.
        // The smooth clamp keeps the switch from feeding VIN while it turns off.
        drive = V(VIN, VOUT) - (1.0 - V(gate, VSS)) * V(VIN, VSS);
        load  = 0.5 * (drive + sqrt(drive * drive + knee * knee)) / ron;
        I(VIN, VOUT) <+ load + goff * V(VIN, VOUT);

        // sense output, a sink into ISENSE
        dac   = test_on * code * dac_unit;
        sense = gain * load + quad * load * load + offset * V(gate, VSS) + dac;
        I(ISENSE, VSS) <+ sense * (1.0 + lambda * (V(ISENSE, VSS) - vfit));

        // comparator reference, ITRIP or its over-power share
        // In load current the trip is about threshold x ITRIP / (copy x gain)
        // times power_share. VIN is floored at 1 V to keep the share finite
        // while the supply ramps up.
        vin_level  = max(V(VIN, VSS), 1.0);
        vref_level = V(VREF, VSS);
        power_share = (vref_level / vref_nominal) * (vin_nominal / vin_level) * vrc_gain
                    * (1.0 + vrc_slope * (vin_level - vin_nominal)
                           + vrc_vref_slope * (vref_level - vref_nominal));
        reference = threshold * itrip * (1.0 - opp_on + opp_on * power_share);

        // comparator on the 1:10 copy, hysteresis by positive feedback
        cmp = copy * sense;
        trip_target = 0.5 * (1.0 + tanh((cmp - reference
                      + hysteresis * V(trip, VSS)) / width));
        I(trip, VSS) <+ V(trip, VSS) - trip_target;
        I(trip, VSS) <+ delay / ln(2.0) * ddt(V(trip, VSS));

        // fault latch, set wins over the reset by EN low
        set   = 0.5 * (1.0 + tanh((V(trip, VSS) - 0.5) / 0.02));
        reset = 1.0 - en_on;
        hold  = 0.5 * (1.0 + tanh((V(latch, VSS) - 0.5) / 0.05));
        latch_target = set + (1.0 - set) * (1.0 - reset) * hold;
        I(latch, VSS) <+ V(latch, VSS) - latch_target;
        I(latch, VSS) <+ tau_latch * ddt(V(latch, VSS));

        // FAULT on DVDD
        I(DVDD, FAULT) <+ V(DVDD, FAULT) * V(latch, VSS) / r_logic;
        I(FAULT, VSS)  <+ V(FAULT, VSS) * (1.0 - V(latch, VSS)) / r_logic;
    end

endmodule
