// ==========================================================================
// brimreg.va  behavioural model of the brimreg regulation loop
// ==========================================================================
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod
// and absdelay but simulates them wrongly, so RANGE acts through a lag.

`include "constants.vams"
`include "disciplines.vams"

module brimreg_loop(vin, vss, vout, vref, range, fb_tap, fb_in);
    inout vin, vss, vout, vref, range, fb_tap, fb_in;
    electrical vin, vss, vout, vref, range, fb_tap, fb_in;
    electrical gate, mid, seg, enable, rising, falling;

    // ----------------------------------------------------------------------
    // Parameters, all measured by block simulations at the corner
    // ----------------------------------------------------------------------

    // error amplifier
    parameter real it0_high  = 10e-6   from (0:inf);
    parameter real it0_low   = 3.3e-6  from (0:inf);
    parameter real k_sense   = 1.0     from [0:inf);
    parameter real gm_per_it = 20      from (0:inf);
    parameter real r1_it     = 200     from (0:inf);
    parameter real up_ratio  = 1.0     from (0:inf);
    parameter real c_amp     = 0.5e-12 from [0:inf);
    parameter real c_in      = 1e-12   from [0:inf);

    // over-voltage enable and slope paths, slopes in V/s
    parameter real v_enable     = 5e-3;
    parameter real w_enable     = 0.5e-3  from (0:inf);
    parameter real tau_enable   = 0.2e-6  from (0:inf);
    parameter real k_up_high    = 300e-12 from [0:inf);
    parameter real k_up_low     = 100e-12 from [0:inf);
    parameter real s_up         = 40e3;
    parameter real w_up         = 5e3     from (0:inf);
    parameter real i_max_up_high = 100e-6 from (0:inf);
    parameter real i_max_up_low  = 50e-6  from (0:inf);
    parameter real lag_charge   = 5e-12   from (0:inf);
    parameter real lag_floor    = 1e-6    from [0:inf);
    parameter real k_down       = 30e-12  from [0:inf);
    parameter real s_down       = 80e3;
    parameter real w_down       = 10e3    from (0:inf);
    parameter real i_max_down   = 12e-6   from (0:inf);
    parameter real input_weight = 0.5     from [0:inf);
    parameter real tau_down     = 0.3e-6  from (0:inf);
    parameter real c_slope      = 3.5e-12 from [0:inf);

    // pass device, per segment
    parameter real i_spec    = 1e-3    from (0:inf);
    parameter real v_th      = 0.6;
    parameter real n_slope   = 1.5     from (0:inf);
    parameter real lambda    = 0.1     from [0:inf);
    parameter real vsd_ref   = 0.6;
    parameter real segments_high = 10  from [1:inf);
    parameter real replica   = 0.01    from [0:inf);
    parameter real c_gs_high = 7e-12   from [0:inf);
    parameter real c_gs_low  = 1.5e-12 from [0:inf);
    parameter real c_gd_high = 1e-12   from [0:inf);
    parameter real c_gd_low  = 0.1e-12 from [0:inf);
    parameter real c_db_high = 1e-12   from [0:inf);
    parameter real c_db_low  = 0.1e-12 from [0:inf);
    parameter real r_bleed   = 33e3    from (0:inf);

    // Miller network, divider, output capacitor
    parameter real c_c       = 14e-12  from (0:inf);
    parameter real r_z       = 2.5e3   from (0:inf);
    parameter real r_top     = 75e3    from (0:inf);
    parameter real r_bottom  = 75e3    from (0:inf);
    parameter real c_ff      = 0.5e-12 from [0:inf);
    parameter real c_fb      = 30e-15  from [0:inf);
    parameter real c_out     = 100e-12 from (0:inf);

    // RANGE hand-over, edge until the segments are joined or released
    parameter real tau_rise  = 11e-6   from (0:inf);
    parameter real tau_fall  = 1e-6    from (0:inf);

    real ut, level, tau, share;
    real vsg, vsd, forward, reverse, i_segment, i_pass, i_sense;
    real it, gm1, r1, vd, i_linear, i_up;
    real on, slope_out, slope_in, k_up, drive_up, drive_down, i_rise, i_fall;
    real carried, rate_up, i_max_up, target_up, w_smooth, target_down, w_fall;

    analog function real softplus;
        input x;
        real x;
        softplus = (x > 30) ? x : ln(1 + exp(x));
    endfunction

    analog function real ramp;
        input x, width;
        real x, width;
        ramp = width * softplus(x / width);
    endfunction

    analog begin
        ut = $vt;

        // ------------------------------------------------------------------
        // RANGE and the share of segments joined
        // ------------------------------------------------------------------
        // The lag reaches 95 % at the measured hand-over time. The 20 mV
        // width only smooths the logic threshold at half VIN.
        // seg holds the share on a fixed 1 pF, charged through a conductance
        // that sets the lag's time constant in each direction.
        level = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vin, vss)) / 20e-3));
        tau   = (level > V(seg, vss)) ? tau_rise / 3 : tau_fall / 3;
        I(seg, vss) <+ 1e-12 / tau * (V(seg, vss) - level);
        I(seg, vss) <+ 1e-12 * ddt(V(seg, vss));
        share = V(seg, vss);

        // ------------------------------------------------------------------
        // Pass device
        // ------------------------------------------------------------------
        // Forward and reverse currents as in the EKV model, so the segment
        // passes nothing at zero drop and enters triode near dropout.
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        forward = softplus((vsg - v_th) / (2 * n_slope * ut));
        reverse = softplus((vsg - v_th - n_slope * vsd) / (2 * n_slope * ut));
        i_segment = i_spec * (forward * forward - reverse * reverse)
                    * exp(lambda * (vsd - vsd_ref));
        i_pass    = (1 + (segments_high - 1) * share) * i_segment;
        i_sense   = replica * i_segment;

        I(vin, vout)  <+ i_pass;
        I(gate, vin)  <+ (c_gs_low + (c_gs_high - c_gs_low) * share) * ddt(V(gate, vin));
        I(gate, vout) <+ (c_gd_low + (c_gd_high - c_gd_low) * share) * ddt(V(gate, vout));
        I(vout, vin)  <+ (c_db_low + (c_db_high - c_db_low) * share) * ddt(V(vout, vin));
        I(vout, vss)  <+ share * V(vout, vss) / r_bleed;

        // ------------------------------------------------------------------
        // Error amplifier with the adaptive tail
        // ------------------------------------------------------------------
        // gm1 and both slew limits follow the tail. Sourcing into the gate
        // saturates at up_ratio times the tail, sinking at the tail itself.
        it  = it0_low + (it0_high - it0_low) * share + k_sense * i_sense;
        gm1 = gm_per_it * it;
        r1  = r1_it / it;
        vd  = V(fb_in, vref);

        i_up = up_ratio * it;
        if (vd > 0)
            i_linear = i_up * tanh(gm1 * vd / i_up);
        else
            i_linear = it * tanh(gm1 * vd / it);
        // ------------------------------------------------------------------
        // Over-voltage enable and slope paths
        // ------------------------------------------------------------------
        // enable, rising and falling each hold their state on a fixed 1 pF
        // and follow their target through the path's own lag. The currents
        // are held in microamperes as volts.
        on = 0.5 * (1 + tanh((vd - v_enable) / w_enable));
        I(enable, vss) <+ 1e-12 / tau_enable * (V(enable, vss) - on);
        I(enable, vss) <+ 1e-12 * ddt(V(enable, vss));

        slope_out = ddt(V(vout, vss));
        slope_in  = ddt(V(vin, vss));
        k_up      = k_up_low + (k_up_high - k_up_low) * share;

        // The fitted rounding of the rising path's knee comes out near
        // 1e-4 V/us, a kink that stalled the transient at fast_hot, so the
        // bounds of its state round over at least 2 mV/us.
        w_smooth   = max(w_up, 2e3);
        i_max_up   = i_max_up_low + (i_max_up_high - i_max_up_low) * share;

        // The rising path's diode node settles faster the more current it
        // carries, so its lag is the charge lag_charge over that current. A
        // falling output pulls the node down as hard as a rising one lifts
        // it, so the target keeps its sign down to minus the path's limit,
        // and only the path's output is cut at zero and at that limit.
        target_up = k_up * (slope_out - s_up);
        target_up = ramp(target_up + i_max_up, k_up * w_smooth) - i_max_up;
        carried   = ramp(1e-6 * V(rising, vss), k_up * w_smooth);
        rate_up   = (carried + lag_floor) / lag_charge;
        I(rising, vss)  <+ 1e-12 * rate_up * (V(rising, vss) - 1e6 * target_up);
        I(rising, vss)  <+ 1e-12 * ddt(V(rising, vss));
        drive_up  = i_max_up - ramp(i_max_up - carried, k_up * w_smooth);

        // The falling path's lag is that of its capacitor node, which comes
        // ahead of the mirror that sets the dead zone and the limit. Its
        // state therefore follows the linear drive down to minus the limit,
        // and only the output is cut at zero and at the limit. Its fitted
        // rounding is as sharp as the rising path's and is widened alike.
        w_fall      = max(w_down, 2e3);
        target_down = k_down * (-slope_out - input_weight * slope_in - s_down);
        target_down = ramp(target_down + i_max_down, k_down * w_fall) - i_max_down;
        I(falling, vss) <+ 1e-12 / tau_down * (V(falling, vss) - 1e6 * target_down);
        I(falling, vss) <+ 1e-12 * ddt(V(falling, vss));
        drive_down = ramp(1e-6 * V(falling, vss), k_down * w_fall);
        drive_down = i_max_down - ramp(i_max_down - drive_down, k_down * w_fall);

        i_rise = V(enable, vss) * drive_up;
        i_fall = share * drive_down;

        I(gate, vss) <+ -(i_linear + i_rise - i_fall);
        I(vout, vss) <+ c_slope * ddt(V(vout, vss));
        I(gate, vss) <+ V(gate, vss) / r1;

        // The output swings between the rails. These clamps only keep the
        // gate there during power-up and are no measured figure.
        I(vss, gate) <+ 1e-5 * softplus(V(vss, gate) / 10e-3);
        I(gate, vin) <+ 1e-5 * softplus(V(gate, vin) / 10e-3);
        I(gate, vss) <+ c_amp * ddt(V(gate, vss));
        I(fb_in, vss) <+ c_in * ddt(V(fb_in, vss));

        // ------------------------------------------------------------------
        // Miller network, divider, output capacitor
        // ------------------------------------------------------------------
        I(vout, mid)     <+ c_c * ddt(V(vout, mid));
        I(mid, gate)     <+ V(mid, gate) / r_z;
        I(vout, fb_tap)  <+ V(vout, fb_tap) / r_top + c_ff * ddt(V(vout, fb_tap));
        I(fb_tap, vss)   <+ V(fb_tap, vss) / r_bottom + c_fb * ddt(V(fb_tap, vss));
        I(vout, vss)     <+ c_out * ddt(V(vout, vss));
    end
endmodule
