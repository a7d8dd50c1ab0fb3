// Gabilo ring, behavioural
`include "constants.vams"
`include "disciplines.vams"

module gabilo_osc(vdda, vss, inj, band3, band2, band1, band0, vfine, p0, p2, x, y, lead);
    inout vdda, vss, inj, band3, band2, band1, band0, vfine, p0, p2, x, y, lead;
    electrical vdda, vss, inj, band3, band2, band1, band0, vfine, p0, p2, x, y, lead;

    // tuning curve, f = f0/(1 + bank*x + bend*x*x) * (1 + span*(tanh((u - centre)/width) - tanh(-centre/width)))
    // with x = band/15 and u = (vfine - vlow)/(vhigh - vlow), fitted to the transistor ring
    parameter real f0 = 477.4e6 from (0:inf);
    parameter real bank = 2.967 from [0:inf);
    parameter real bend = 0.0;
    parameter real span = 0.4298 from [0:inf);
    parameter real centre = 0.4619;
    parameter real width = 0.3117 from (0:inf);
    parameter real vlow = 0.60;
    parameter real vhigh = 1.25;

    // injection pull on pair 0, in units of the angular frequency
    parameter real kinj = 2.5 from [0:inf);

    // overshoot: a pulse that lands off the lock point leaves a frequency offset on lead, which decays with the
    // amplitude and carries the phase past the lock point (beta above 1)
    parameter real kover = 0.0 from [0:inf);
    parameter real gamp = 0.2 from (0:inf);
    parameter real gain = 4.0 from (0:inf);
    parameter real cnorm = 1e-12 from (0:inf);
    parameter real tstep = 0.05e-12 from (0:inf);
    parameter real fstep = 0.3 from (0:inf);

    real vdd, band, u, w, r2, pull, turn, dx, dy, dm;

    analog begin
        vdd = V(vdda, vss);

        // decode band
        band = (V(band3, vss) > 0.5*vdd ? 8 : 0) + (V(band2, vss) > 0.5*vdd ? 4 : 0)
             + (V(band1, vss) > 0.5*vdd ? 2 : 0) + (V(band0, vss) > 0.5*vdd ? 1 : 0);
        u = (V(vfine, vss) - vlow)/(vhigh - vlow);
        w = 2*`M_PI*f0/(1 + bank*band/15 + bend*band*band/225)*(1 + span*(tanh((u - centre)/width) - tanh(-centre/width)));

        // clip injection drive to 0..1
        pull = V(inj, vss)/vdd;
        pull = pull < 0 ? 0 : (pull > 1 ? 1 : pull);

        // limit cycle with amplitude restoring term
        r2 = V(x)*V(x) + V(y)*V(y);
        turn = w*(1 + V(lead));
        dx = -turn*V(y) + gamp*w*(1 - r2)*V(x) - kinj*w*pull*V(x);
        dy = turn*V(x) + gamp*w*(1 - r2)*V(y);
        dm = kover*w*pull*V(x)*V(y) - 2*gamp*w*V(lead);
        I(x) <+ cnorm*(ddt(V(x)) - dx);
        I(y) <+ cnorm*(ddt(V(y)) - dy);
        I(lead) <+ cnorm*(ddt(V(lead)) - dm);

        // shrink the step ahead of each p2 crossing
        // The digital side sees an edge only at a time point, so the steps are halved
        // while y approaches zero to hold the edge error below tstep.
        $bound_step(tstep + fstep*abs(V(y))/w);

        // full-swing outputs, p2 a quarter period after p0
        V(p0, vss) <+ 0.5*vdd*(1 + tanh(gain*V(x)));
        V(p2, vss) <+ 0.5*vdd*(1 + tanh(gain*V(y)));
    end
endmodule
