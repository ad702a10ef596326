`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, rfout, vdd, vss);
  inout rfin, rfout, vdd, vss;
  electrical rfin, rfout, vdd, vss;
  electrical gate;

  // input network, cpin at rfin, then rin + j w lin + 1 / (j w cin)
  parameter real cpin = 0.0 from [0:inf);
  parameter real rin = 50 from (0:inf);
  parameter real lin = 5e-9 from (0:inf);
  parameter real cin = 0.5e-12 from (0:inf);

  // input stage, current against the voltage on cin; kgate refers a range's own input
  // network to the one that the stage was measured with
  parameter real kgate = 1.0 from (0:inf);
  parameter real g1 = 0.1 from (0:inf);
  parameter real g3 = 0.0;
  parameter real vk = 1.0 from (0:inf);
  parameter real isat = 20e-3 from (0:inf);

  // share of the stage's current that reaches rfout
  parameter real share = 1.0 from (0:1];

  // supply sensitivity of the gain, 1/V
  parameter real ksup = 0.0;
  parameter real vdd0 = 1.8 from (0:inf);

  // everything on rfout as one parallel RLC to vdd, the inductor with its series loss
  parameter real gout = 5e-3 from (0:inf);
  parameter real cout = 4e-12 from (0:inf);
  parameter real lout = 1e-9 from (0:inf);
  parameter real rlout = 0.0 from [0:inf);

  // swing bounds under rfout's DC level, none above it. At vhead = V(rfout) - V(x) -
  // Vdsat of unit A the conducting units leave saturation and x follows rfout, which
  // then sees M1's output conductance gtri; at vhead2 = vhead + V(x) - V(s) - Vdsat of
  // M1, M1 leaves saturation too and glim holds the swing
  parameter real vhead = 1.1 from (0:inf);
  parameter real gtri = 4e-3 from [0:inf);
  parameter real vhead2 = 1.5 from (0:inf);
  parameter real glim = 0.2 from (0:inf);

  branch (rfin, gate) series;
  branch (rfout, vdd) tank;
  branch (rfout, vdd) load;

  real v, u, x, ib, io, vo, vw;

  analog function real softplus;
    input x, width;
    real x, width;
    begin
      if (x / width > 40.0)
        softplus = x;
      else
        softplus = width * ln(1.0 + exp(x / width));
    end
  endfunction

  analog begin
    // input network
    I(rfin, vss) <+ cpin * ddt(V(rfin, vss));
    V(series) <+ rin * I(series) + lin * ddt(I(series));
    I(gate, vss) <+ cin * ddt(V(gate, vss));

    // third-order term with its own saturation, then the stage's own
    v = kgate * V(gate, vss);
    u = g1 * v + g3 * v * v * v / (1.0 + (v / vk) * (v / vk));
    x = (u / isat) * (u / isat);
    ib = u / sqrt(sqrt(1.0 + x * x));

    io = share * ib * (1.0 + ksup * (V(vdd, vss) - vdd0));
    I(rfout, vss) <+ io;

    // output RLC and the swing bounds
    V(tank) <+ rlout * I(tank) + lout * ddt(I(tank));
    vo = V(rfout, vdd);
    vw = 0.02 * vhead;
    I(load) <+ gout * vo + cout * ddt(vo)
               - gtri * softplus(-vo - vhead, vw) - glim * softplus(-vo - vhead2, vw);
  end
endmodule
