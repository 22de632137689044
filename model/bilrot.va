// Bilrot phase rotator model

`include "disciplines.vams"
`include "constants.vams"

module bilrot_model(in_p, in_n, out_p, out_n, vcm, trim_3, trim_2, trim_1, trim_0,
                    i_sign, i_mag_3, i_mag_2, i_mag_1, i_mag_0,
                    q_sign, q_mag_3, q_mag_2, q_mag_1, q_mag_0, vdd, vss);

  inout in_p, in_n, out_p, out_n, vcm;
  input trim_3, trim_2, trim_1, trim_0;
  input i_sign, i_mag_3, i_mag_2, i_mag_1, i_mag_0;
  input q_sign, q_mag_3, q_mag_2, q_mag_1, q_mag_0;
  inout vdd, vss;
  electrical in_p, in_n, out_p, out_n, vcm, trim_3, trim_2, trim_1, trim_0;
  electrical i_sign, i_mag_3, i_mag_2, i_mag_1, i_mag_0;
  electrical q_sign, q_mag_3, q_mag_2, q_mag_1, q_mag_0, vdd, vss;
  electrical i_p, i_n, q_p, q_n, sum_p, sum_n, lag1, lag2;

  // RC-CR network
  parameter real r_lp = 1.5k from (0:inf);         // lowpass series R, each side
  parameter real r_hp = 1.5k from (0:inf);         // half of the 2R shunt across q
  parameter real c_lp_fixed = 37.6p from [0:inf);  // lowpass C with every trim bit off
  parameter real c_lp_step = 2.39p from [0:inf);   // lowpass C of one trim LSB
  parameter real c_hp_fixed = 37.6p from [0:inf);
  parameter real c_hp_step = 2.39p from [0:inf);
  parameter real c_in_fixed = 0 from [0:inf);      // each input to vss
  parameter real c_in_step = 0 from [0:inf);       // each input to vss per highpass LSB parked on vss
  parameter real c_i = 0.2p from [0:inf);          // each I node to vss
  parameter real c_q = 0.2p from [0:inf);          // each Q node to vss at trim code 0
  parameter real c_q_step = 0 from [0:inf);        // each Q node to vss per trim LSB, the highpass switches

  // Weight DACs, group n nominally 2^n unit legs a side
  parameter real r_unit = 22.5k from (0:inf);      // unit leg resistor
  parameter real r_on = 250 from [0:inf);          // unit leg switch on resistance
  parameter real legs_0 = 1 from [0:inf);          // group conductance in unit legs
  parameter real legs_1 = 2 from [0:inf);
  parameter real legs_2 = 4 from [0:inf);
  parameter real legs_3 = 8 from [0:inf);
  parameter real fill_0 = 1 from [0:inf);          // dummy legs filling an idle group, in unit legs
  parameter real fill_1 = 2 from [0:inf);
  parameter real fill_2 = 4 from [0:inf);
  parameter real fill_3 = 8 from [0:inf);
  parameter real feedback_legs = 2 from (0:inf);   // unit legs in each Rf
  parameter real c_sum = 1p from [0:inf);          // each summing node to vss

  // Summing amplifier, open loop with its loads
  parameter real gain = 1000 from (0:inf);         // DC gain
  parameter real gbw = 150M from (0:inf);          // gain-bandwidth, Hz
  parameter real pole2 = 60M from (0:inf);         // second pole, Hz

  // Digital pin threshold
  parameter real level_width = 20m from (0:inf);   // logic level width, V

  real v_supply, g_unit, g_feedback, trim, c_lp, c_hp, c_in;
  real i_bit_0, i_bit_1, i_bit_2, i_bit_3, q_bit_0, q_bit_1, q_bit_2, q_bit_3, i_pos, q_pos;
  real i_legs, i_parked, i_fill, q_legs, q_parked, q_fill;

  // Logic level of a pin, 0 to 1
  // A smooth step about vdd/2 keeps the model continuous while a driver's edge crosses it. The width
  // is in volts, because vdd is zero at the first Newton iteration.
  analog function real level;
    input v, supply, width;
    real v, supply, width;
    level = 0.5 * (1 + tanh((v - supply / 2) / width));
  endfunction

  analog begin
    v_supply = V(vdd, vss);
    g_unit = 1 / (r_unit + r_on);
    g_feedback = feedback_legs * g_unit;

    // Trim code and the capacitors it selects
    trim = level(V(trim_0, vss), v_supply, level_width) + 2 * level(V(trim_1, vss), v_supply, level_width)
         + 4 * level(V(trim_2, vss), v_supply, level_width) + 8 * level(V(trim_3, vss), v_supply, level_width);
    c_lp = c_lp_fixed + c_lp_step * trim;
    c_hp = c_hp_fixed + c_hp_step * trim;
    c_in = c_in_fixed + c_in_step * (15 - trim);

    // Weights k2 on I and k1 on Q, as sign and magnitude bits
    i_bit_0 = level(V(i_mag_0, vss), v_supply, level_width);
    i_bit_1 = level(V(i_mag_1, vss), v_supply, level_width);
    i_bit_2 = level(V(i_mag_2, vss), v_supply, level_width);
    i_bit_3 = level(V(i_mag_3, vss), v_supply, level_width);
    q_bit_0 = level(V(q_mag_0, vss), v_supply, level_width);
    q_bit_1 = level(V(q_mag_1, vss), v_supply, level_width);
    q_bit_2 = level(V(q_mag_2, vss), v_supply, level_width);
    q_bit_3 = level(V(q_mag_3, vss), v_supply, level_width);
    i_pos = 1 - level(V(i_sign, vss), v_supply, level_width);
    q_pos = 1 - level(V(q_sign, vss), v_supply, level_width);

    // Selected, parked and dummy legs of each DAC, in unit legs
    i_legs = legs_0 * i_bit_0 + legs_1 * i_bit_1 + legs_2 * i_bit_2 + legs_3 * i_bit_3;
    i_parked = legs_0 + legs_1 + legs_2 + legs_3 - i_legs;
    i_fill = fill_0 * (1 - i_bit_0) + fill_1 * (1 - i_bit_1) + fill_2 * (1 - i_bit_2) + fill_3 * (1 - i_bit_3);
    q_legs = legs_0 * q_bit_0 + legs_1 * q_bit_1 + legs_2 * q_bit_2 + legs_3 * q_bit_3;
    q_parked = legs_0 + legs_1 + legs_2 + legs_3 - q_legs;
    q_fill = fill_0 * (1 - q_bit_0) + fill_1 * (1 - q_bit_1) + fill_2 * (1 - q_bit_2) + fill_3 * (1 - q_bit_3);

    // Common-mode reference at vdd/3
    V(vcm, vss) <+ v_supply / 3;

    // Lowpass to I
    I(in_p, i_p) <+ V(in_p, i_p) / r_lp;
    I(in_n, i_n) <+ V(in_n, i_n) / r_lp;
    I(i_p, vss) <+ ddt((c_lp + c_i) * V(i_p, vss));
    I(i_n, vss) <+ ddt((c_lp + c_i) * V(i_n, vss));

    // Highpass to Q, and the highpass units parked on vss
    I(in_p, q_p) <+ ddt(c_hp * V(in_p, q_p));
    I(in_n, q_n) <+ ddt(c_hp * V(in_n, q_n));
    I(q_p, q_n) <+ V(q_p, q_n) / (2 * r_hp);
    I(q_p, vss) <+ ddt((c_q + c_q_step * trim) * V(q_p, vss));
    I(q_n, vss) <+ ddt((c_q + c_q_step * trim) * V(q_n, vss));
    I(in_p, vss) <+ ddt(c_in * V(in_p, vss));
    I(in_n, vss) <+ ddt(c_in * V(in_n, vss));

    // I weights: selected legs to the summing nodes, parked legs to vcm
    I(i_p, sum_p) <+ g_unit * i_legs * i_pos * V(i_p, sum_p);
    I(i_p, sum_n) <+ g_unit * i_legs * (1 - i_pos) * V(i_p, sum_n);
    I(i_n, sum_n) <+ g_unit * i_legs * i_pos * V(i_n, sum_n);
    I(i_n, sum_p) <+ g_unit * i_legs * (1 - i_pos) * V(i_n, sum_p);
    I(i_p, vcm) <+ g_unit * i_parked * V(i_p, vcm);
    I(i_n, vcm) <+ g_unit * i_parked * V(i_n, vcm);

    // Q weights
    I(q_p, sum_p) <+ g_unit * q_legs * q_pos * V(q_p, sum_p);
    I(q_p, sum_n) <+ g_unit * q_legs * (1 - q_pos) * V(q_p, sum_n);
    I(q_n, sum_n) <+ g_unit * q_legs * q_pos * V(q_n, sum_n);
    I(q_n, sum_p) <+ g_unit * q_legs * (1 - q_pos) * V(q_n, sum_p);
    I(q_p, vcm) <+ g_unit * q_parked * V(q_p, vcm);
    I(q_n, vcm) <+ g_unit * q_parked * V(q_n, vcm);

    // Dummy legs from vcm fill the idle groups at each summing node
    I(vcm, sum_p) <+ g_unit * (i_fill + q_fill) * V(vcm, sum_p);
    I(vcm, sum_n) <+ g_unit * (i_fill + q_fill) * V(vcm, sum_n);
    I(sum_p, vss) <+ ddt(c_sum * V(sum_p, vss));
    I(sum_n, vss) <+ ddt(c_sum * V(sum_n, vss));

    // Feedback legs, crossed
    I(out_p, sum_n) <+ g_feedback * V(out_p, sum_n);
    I(out_n, sum_p) <+ g_feedback * V(out_n, sum_p);

    // Amplifier: gain / ((1 + s/p1) (1 + s/p2)), with p1 = gbw/gain
    I(lag1, vss) <+ V(lag1, vss) - gain * V(sum_p, sum_n) + gain / (`M_TWO_PI * gbw) * ddt(V(lag1, vss));
    I(lag2, vss) <+ V(lag2, vss) - V(lag1, vss) + ddt(V(lag2, vss)) / (`M_TWO_PI * pole2);
    V(out_p, vcm) <+ 0.5 * V(lag2, vss);
    V(out_n, vcm) <+ -0.5 * V(lag2, vss);
  end

endmodule
