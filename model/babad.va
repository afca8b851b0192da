`include "constants.vams"
`include "disciplines.vams"

module babad_amp(vdd, vss, vip, vin, vop, von, vocm, pd);
    inout vdd, vss, vip, vin, vop, von, vocm, pd;
    electrical vdd, vss, vip, vin, vop, von, vocm, pd;
    electrical first, second, delay1, delay2, delay3, delay4, delay5, delay6, enable;

    parameter real a0 = 1000 from (0:inf);            // dc gain, V/V
    parameter real fp1 = 100e3 from (0:inf);          // dominant pole, Hz
    parameter real fp2 = 500e6 from (0:inf);          // second pole, Hz
    parameter real fz = -500e6 exclude 0;             // zero, Hz, negative in the right half-plane
    parameter real cin = 0 from [0:inf);              // differential input capacitance, F
    parameter real slew_rate = 200e6 from (0:inf);    // differential output slew rate, V/s
    parameter real wake_delay = 20e-9 from (0:inf);   // enable delay, the sum of six equal time constants, s
    parameter real wake_lag = 10e-9 from (0:inf);     // enable time constant after the delay, s
    parameter real rout = 10 from (0:inf);            // output resistance per side, Ohm
    parameter real pd_width = 20e-3 from (0:inf);     // width of the pd threshold, V

    real vsat, awake;

    // each internal state is the voltage on a 1 S node
    analog begin
        // first stage saturates at a0 vsat, so the states move at most at slew_rate
        vsat = slew_rate / (`M_TWO_PI * a0 * fp1);

        // enable delay
        awake = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width));
        I(delay1) <+ V(delay1) - awake;
        I(delay1) <+ wake_delay / 6 * ddt(V(delay1));
        I(delay2) <+ V(delay2) - V(delay1);
        I(delay2) <+ wake_delay / 6 * ddt(V(delay2));
        I(delay3) <+ V(delay3) - V(delay2);
        I(delay3) <+ wake_delay / 6 * ddt(V(delay3));
        I(delay4) <+ V(delay4) - V(delay3);
        I(delay4) <+ wake_delay / 6 * ddt(V(delay4));
        I(delay5) <+ V(delay5) - V(delay4);
        I(delay5) <+ wake_delay / 6 * ddt(V(delay5));
        I(delay6) <+ V(delay6) - V(delay5);
        I(delay6) <+ wake_delay / 6 * ddt(V(delay6));

        // enable lag
        I(enable) <+ V(enable) - V(delay6);
        I(enable) <+ wake_lag * ddt(V(enable));

        // input
        I(vip, vin) <+ cin * ddt(V(vip, vin));

        // first stage and dominant pole
        // while the enable is partly on, the first stage also follows the floating output, so the output leaves
        // its power-down value at the enabled slew rate instead of jumping to vocm; the dc gain is a0 throughout
        I(first) <+ V(first) - V(enable) * a0 * vsat * tanh(V(vip, vin) / vsat) - (1 - V(enable)) * V(vop, von);
        I(first) <+ ddt(V(first)) / (`M_TWO_PI * fp1);

        // second pole and zero
        I(second) <+ V(second) - V(first) - ddt(V(first)) / (`M_TWO_PI * fz);
        I(second) <+ ddt(V(second)) / (`M_TWO_PI * fp2);

        // outputs about vocm, open in power-down
        I(vop, vss) <+ V(enable) * (V(vop, vocm) - 0.5 * V(second)) / rout;
        I(von, vss) <+ V(enable) * (V(von, vocm) + 0.5 * V(second)) / rout;
    end
endmodule
