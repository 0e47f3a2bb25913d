// ------------------------------------------------------------------
//  woodgrain.va   behavioural model of the woodgrain transconductor
// ------------------------------------------------------------------
`include "disciplines.vams"

// Pair currents are normalised to the unit current, the current of the
// unit-1 P pair at code 16 with its tail saturated. Parameters ending in
// _lo hold the 25 uS range, those ending in _hi the 100 uS range.

module woodgrain(VDD, VSS, INP, INN, OUTP, OUTN, VCM, IREF, RANGE,
                 TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM, IREF, RANGE;
    inout TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM, IREF, RANGE;
    electrical TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;

    // ------------------------------------------------------------------
    //  bias and digital pins
    // ------------------------------------------------------------------
    parameter real n0     = 32         from [0:inf);    // -    DAC units always on
    parameter real iref0  = 1.011e-05  from (0:inf);    // A    IREF pin current of the design centre
    parameter real rin    = 2.155e+05  from (0:inf);    // Ohm  IREF input resistance
    parameter real vlogic = 0.5        from (0:1);      // -    digital threshold, share of VDD
    parameter real vsoft  = 0.02       from (0:inf);    // V    digital input transition width

    // ------------------------------------------------------------------
    //  pair laws, 25 uS range
    // ------------------------------------------------------------------
    parameter real gp_lo  = 2.424e-05  from (0:inf);    // S    P-pair gm at the unit current
    parameter real qp_lo  = 1.189      from (0:inf);    // -    P-pair inversion coefficient at the unit current
    parameter real ap_lo  = 0.5363     from (0:1);      // -    P-pair gm exponent at the unit current
    parameter real gn_lo  = 2.321e-05  from (0:inf);    // S    N-pair gm at the unit current
    parameter real qn_lo  = 2.855      from (0:inf);    // -    N-pair inversion coefficient at the unit current
    parameter real an_lo  = 0.559      from (0:1);      // -    N-pair gm exponent at the unit current
    parameter real vn_lo  = 0.7169     from (-inf:inf); // V    input CM where the N pair gains headroom
    parameter real wn_lo  = 0.06607    from (0:inf);    // V    width of the N-pair edge

    // ------------------------------------------------------------------
    //  pair currents, 25 uS range
    // ------------------------------------------------------------------
    parameter real xp_lo  = 2.033      from (-inf:inf); // V    input CM where the P tail leaves saturation
    parameter real wp_lo  = 0.1508     from (0:inf);    // V    width of the P tail's exponential edge
    parameter real kp_lo  = 150.5      from (0:inf);    // 1/V2 P tail triode current coefficient
    parameter real np_lo  = 1.488      from (0:inf);    // -    sharpness of the P tail's saturation
    parameter real s0_lo  = 0.0620     from (-1:inf);   // -    square-root constant excess, P pair whole
    parameter real s1_lo  = 0.0490     from (-inf:inf); // -    rise of that constant as the P pair turns off
    parameter real d1_lo  = 0.0880     from (-inf:inf); // -    loop offset as the P pair turns off
    parameter real d2_lo  = -0.0800    from (-inf:inf); // -    bow of the loop offset through the handover
    parameter real rho_lo = 0.01698    from [0:inf);    // -    N residual, P pair whole
    parameter real cn_lo  = 0.9955     from (0:inf);    // -    I_N clamp against the tail current
    parameter real cd_lo  = 0.01982    from (-inf:inf); // -    I_N clamp offset
    parameter real nc_lo  = 60         from (0:inf);    // -    sharpness of the clamp
    parameter real ce_lo  = 0.016      from [0:inf);    // -    share of the I_N excess that passes the clamp

    // ------------------------------------------------------------------
    //  output, 25 uS range
    // ------------------------------------------------------------------
    parameter real il_lo  = 5.145e-06  from (0:inf);    // A    output current limit per unit current
    parameter real go_lo  = 1.071e-08  from [0:inf);    // S    output conductance of each output
    parameter real gc_lo  = 1.833e-05  from [0:inf);    // S    common-mode conductance towards VCM

    // ------------------------------------------------------------------
    //  pair laws, 100 uS range
    // ------------------------------------------------------------------
    parameter real gp_hi  = 9.556e-05  from (0:inf);
    parameter real qp_hi  = 1.148      from (0:inf);
    parameter real ap_hi  = 0.5364     from (0:1);
    parameter real gn_hi  = 9.308e-05  from (0:inf);
    parameter real qn_hi  = 3.477      from (0:inf);
    parameter real an_hi  = 0.5558     from (0:1);
    parameter real vn_hi  = 0.7139     from (-inf:inf);
    parameter real wn_hi  = 0.07945    from (0:inf);

    // ------------------------------------------------------------------
    //  pair currents, 100 uS range
    // ------------------------------------------------------------------
    parameter real xp_hi  = 2.042      from (-inf:inf);
    parameter real wp_hi  = 0.1509     from (0:inf);
    parameter real kp_hi  = 135.4      from (0:inf);
    parameter real np_hi  = 1.517      from (0:inf);
    parameter real s0_hi  = 0.047      from (-1:inf);
    parameter real s1_hi  = 0.075      from (-inf:inf);
    parameter real d1_hi  = 0.079      from (-inf:inf);
    parameter real d2_hi  = -0.122     from (-inf:inf);
    parameter real rho_hi = 0.01891    from [0:inf);
    parameter real cn_hi  = 0.9968     from (0:inf);
    parameter real cd_hi  = 0.02035    from (-inf:inf);
    parameter real nc_hi  = 58.85      from (0:inf);
    parameter real ce_hi  = 0.018      from [0:inf);

    // ------------------------------------------------------------------
    //  output, 100 uS range
    // ------------------------------------------------------------------
    parameter real il_hi  = 2.032e-05  from (0:inf);
    parameter real go_hi  = 4.923e-08  from [0:inf);
    parameter real gc_hi  = 3.372e-05  from [0:inf);

    real vdd, threshold, hi, code, iref, r;
    real gp, qp, ap, gn, qn, an, vn, wn;
    real xp, wp, kp, np, s0, s1, d1, d2, rho, cn, cd, nc, ce, il, go, gc;
    real x, nhead, head, ip, f, s, offset, under, in0, clamp, excess, in;
    real gmp, gmn, gm, vid, limit, id, vocm;

    analog function real pick;
        input low, high, select;
        real low, high, select;
        pick = low + select*(high - low);
    endfunction

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        bit = 0.5*(1 + tanh((v - threshold)/width));
    endfunction

    // ln(1 + exp(z)) without overflow
    analog function real softplus;
        input z;
        real z;
        softplus = max(z, 0) + ln(1 + exp(-abs(z)));
    endfunction

    // scaled by the smaller input, so that a tiny input cannot overflow the powers
    analog function real softmin;
        input a, b, n;
        real a, b, n, low;
        begin
            low = min(a, b);
            softmin = low*pow(pow(a/low, -n) + pow(b/low, -n), -1/n);
        end
    endfunction

    // moderate-inversion gm against current, 1 at the unit current,
    // with a compression that sets the exponent there to a
    analog function real pairlaw;
        input i, q, a;
        real i, q, a, root1, t, theta;
        begin
            root1 = sqrt(1 + 4*q);
            t = (root1 + 1)/(2*root1) - a;
            theta = t/(1 - t);
            pairlaw = (sqrt(1 + 4*q*i) - 1)/(root1 - 1)*(1 + theta)/(1 + theta*i);
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        threshold = vlogic*vdd;

        // ------------------------------------------------------------------
        //  range, code and reference
        // ------------------------------------------------------------------
        hi = bit(V(RANGE, VSS), threshold, vsoft);
        code = 16*bit(V(TRIM4, VSS), threshold, vsoft) + 8*bit(V(TRIM3, VSS), threshold, vsoft)
             + 4*bit(V(TRIM2, VSS), threshold, vsoft) + 2*bit(V(TRIM1, VSS), threshold, vsoft)
             + bit(V(TRIM0, VSS), threshold, vsoft);
        I(IREF, VSS) <+ V(IREF, VSS)/rin;
        iref = max(V(IREF, VSS)/rin, 1e-3*iref0);

        // tail current against the design centre, the DAC law
        r = iref/iref0*(n0 + code)/(n0 + 16);

        gp  = pick(gp_lo,  gp_hi,  hi);
        qp  = pick(qp_lo,  qp_hi,  hi);
        ap  = pick(ap_lo,  ap_hi,  hi);
        gn  = pick(gn_lo,  gn_hi,  hi);
        qn  = pick(qn_lo,  qn_hi,  hi);
        an  = pick(an_lo,  an_hi,  hi);
        vn  = pick(vn_lo,  vn_hi,  hi);
        wn  = pick(wn_lo,  wn_hi,  hi);
        xp  = pick(xp_lo,  xp_hi,  hi);
        wp  = pick(wp_lo,  wp_hi,  hi);
        kp  = pick(kp_lo,  kp_hi,  hi);
        np  = pick(np_lo,  np_hi,  hi);
        s0  = pick(s0_lo,  s0_hi,  hi);
        s1  = pick(s1_lo,  s1_hi,  hi);
        d1  = pick(d1_lo,  d1_hi,  hi);
        d2  = pick(d2_lo,  d2_hi,  hi);
        rho = pick(rho_lo, rho_hi, hi);
        cn  = pick(cn_lo,  cn_hi,  hi);
        cd  = pick(cd_lo,  cd_hi,  hi);
        nc  = pick(nc_lo,  nc_hi,  hi);
        ce  = pick(ce_lo,  ce_hi,  hi);
        il  = pick(il_lo,  il_hi,  hi);
        go  = pick(go_lo,  go_hi,  hi);
        gc  = pick(gc_lo,  gc_hi,  hi);

        // ------------------------------------------------------------------
        //  pair currents over input CM
        // ------------------------------------------------------------------
        x = 0.5*(V(INP, VSS) + V(INN, VSS));

        // P pair: its tail current, until the tail runs out of headroom
        head = kp*pow(wp*softplus((xp - x)/wp), 2) + 1e-12;
        ip = softmin(r, head, np);

        // N pair: square-root control, residual and clamp. The loop offsets
        // d1 and d2 do not scale with the tail current, like a threshold
        // offset, so the N pair takes over relatively earlier at a low code.
        f = ip/r;
        s = 1 + s0 + s1*(1 - f);
        offset = d1*(1 - f) + d2*f*(1 - f);
        under = s*sqrt(r) + offset - sqrt(ip);
        in0 = pow(0.5*(under + sqrt(under*under + 1e-8)), 2) + rho*r + 1e-12;

        // kept positive while IREF starts up
        clamp = cn*r + cd;
        clamp = 0.5*(clamp + sqrt(clamp*clamp + 1e-8));
        excess = in0 - clamp;
        in = softmin(clamp, in0, nc) + ce*0.5*(excess + sqrt(excess*excess + 1e-4));

        // ------------------------------------------------------------------
        //  gm of each pair
        // ------------------------------------------------------------------
        gmp = gp*pairlaw(ip, qp, ap);
        nhead = 0.5*(1 + tanh((x - vn)/(2*wn)));
        gmn = gn*nhead*pairlaw(in, qn, an);
        gm = gmp + gmn;

        // ------------------------------------------------------------------
        //  outputs
        // ------------------------------------------------------------------
        vid = V(INP, INN);
        limit = il*(ip + in);
        id = limit*tanh(gm*vid/limit);
        vocm = 0.5*(V(OUTP, VSS) + V(OUTN, VSS));

        // currents out of the pins: I_OUTP - I_OUTN = id
        I(OUTP, VSS) <+ -0.5*id + go*(V(OUTP, VSS) - V(VCM, VSS)) + gc*(vocm - V(VCM, VSS));
        I(OUTN, VSS) <+  0.5*id + go*(V(OUTN, VSS) - V(VCM, VSS)) + gc*(vocm - V(VCM, VSS));
    end
endmodule
