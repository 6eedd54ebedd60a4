`include "disciplines.vams"

// ngspice holds one step limit for a whole transient, so a deck that must resolve the carrier only
// in some windows places this device on a window node instead of giving tmax
module step_bound(WINDOW, VSS);
    input WINDOW, VSS;
    electrical WINDOW, VSS;

    // largest time step while WINDOW is above threshold (s, V)
    parameter real step = 50e-12 from (0:inf);
    parameter real threshold = 0.6;

    analog begin
        if (V(WINDOW, VSS) > threshold)
            $bound_step(step);
    end
endmodule
