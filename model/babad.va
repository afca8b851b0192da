`include "constants.vams"
`include "disciplines.vams"

module babad_amp(vdd, vss, vip, vin, vop, von, vocm, pd);
    inout vdd, vss, vip, vin, vop, von, vocm, pd;
    electrical vdd, vss, vip, vin, vop, von, vocm, pd;
    electrical first, second, enable;

    parameter real a0 = 1000 from (0:inf);            // dc gain, V/V
    parameter real fp1 = 100e3 from (0:inf);          // dominant pole, Hz
    parameter real fp2 = 500e6 from (0:inf);          // second pole, Hz
    parameter real fz = -500e6 exclude 0;             // zero, Hz, negative in the right half-plane
    parameter real cin = 0 from [0:inf);              // differential input capacitance, F
    parameter real slew_rate = 200e6 from (0:inf);    // differential output slew rate, V/s
    parameter real wake_tau = 10e-9 from (0:inf);     // enable time constant, s
    parameter real rout = 10 from (0:inf);            // output resistance per side, Ohm
    parameter real pd_width = 20e-3 from (0:inf);     // width of the pd threshold, V

    real vsat, awake;

    // each internal state is the voltage on a 1 S node
    analog begin
        // first stage saturates at a0 vsat, so the states move at most at slew_rate
        vsat = slew_rate / (`M_TWO_PI * a0 * fp1);

        // enable
        awake = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pd_width));
        I(enable) <+ V(enable) - awake;
        I(enable) <+ wake_tau * ddt(V(enable));

        // input
        I(vip, vin) <+ cin * ddt(V(vip, vin));

        // first stage and dominant pole
        I(first) <+ V(first) - V(enable) * a0 * vsat * tanh(V(vip, vin) / vsat);
        I(first) <+ ddt(V(first)) / (`M_TWO_PI * fp1);

        // second pole and zero
        I(second) <+ V(second) - V(first) - ddt(V(first)) / (`M_TWO_PI * fz);
        I(second) <+ ddt(V(second)) / (`M_TWO_PI * fp2);

        // outputs about vocm, open in power-down
        I(vop, vss) <+ V(enable) * (V(vop, vocm) - 0.5 * V(second)) / rout;
        I(von, vss) <+ V(enable) * (V(von, vocm) + 0.5 * V(second)) / rout;
    end
endmodule
