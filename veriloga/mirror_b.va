// Block B, the tied-cascode current mirror, as a behavioural model for system simulation
`include "constants.vams"
`include "disciplines.vams"

module mirror_b(IIN, IOUT, IBIAS, VDD, VSS);
    inout IIN, IOUT, IBIAS, VDD, VSS;
    electrical IIN, IOUT, IBIAS, VDD, VSS;

    parameter real gain = 1.0 from (0:inf);        // Iout/Iin at 50 uA, IOUT at 0.9 V
    parameter real bandwidth = 200e6 from (0:inf); // -3 dB of Iout/Iin with cbench on IIN, Hz
    parameter real rout = 1e6 from (0:inf);        // at IOUT 0.9 V, ohm
    parameter real vmin = 0.4 from (0:inf);        // IOUT where Iout has fallen 1 %, V
    parameter real gsup = 0.0 from [0:inf);        // worst |dIout/dVDD| from DC to fsup, S
    parameter real gsupdc = 0.0 from [0:inf);      // |dIout/dVDD| at DC, S
    parameter real fsup = 10e6 from (0:inf);       // top of the supply figure's range, where it is worst, Hz
    parameter real gin = 1e-3 from (0:inf);        // input conductance, S
    parameter real ibias = 4.5e-6 from [0:inf);    // reference current into IBIAS, A
    parameter real isupply = 0.0 from [0:inf);     // current the bias follower draws from VDD, A
    parameter real cbench = 50e-15 from [0:inf);   // input load of the bandwidth figure, F
    parameter real vout0 = 0.9;                    // IOUT of the gain and rout figures, V
    parameter real vdd0 = 1.8;                     // supply of the figures, V
    parameter real vbias = 1.4 from (0:inf);       // IBIAS voltage at ibias, V

    real cin, csup, sensed, knee;

    analog begin
        // the input pole: gin against the block's own capacitance, which with cbench gives the bandwidth
        cin = gin / (`M_TWO_PI * bandwidth) - cbench;
        if (cin < 0) begin
            $strobe("mirror_b: bandwidth %g Hz is out of reach of gin %g S with cbench %g F", bandwidth, gin, cbench);
            $finish(1);
        end
        I(IIN, VSS) <+ gin * V(IIN, VSS) + cin * ddt(V(IIN, VSS));
        sensed = gin * V(IIN, VSS);

        // supply: a conductance and, for the rise to gsup at fsup, a capacitance
        csup = gsup > gsupdc ? sqrt(gsup * gsup - gsupdc * gsupdc) / (`M_TWO_PI * fsup) : 0;

        // compliance: 1 % down at vmin
        knee = 1 - exp(-ln(100) * V(IOUT, VSS) / vmin);
        I(IOUT, VSS) <+ gain * sensed * knee + (V(IOUT, VSS) - vout0) / rout
                        + gsupdc * (V(VDD, VSS) - vdd0) + csup * ddt(V(VDD, VSS));

        I(IBIAS, VSS) <+ ibias * V(IBIAS, VSS) / vbias;
        I(VDD, VSS) <+ isupply;
    end
endmodule
