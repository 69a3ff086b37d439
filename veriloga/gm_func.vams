// Shared functions of the transconductor model: gm_cell.va (one unit) and lpf3_elliptic.va (the
// filter built from seven units). Each is a polynomial fitted by tcl/va_extract.tcl over a window,
// continued linearly (value and slope matched) beyond it, so that the model stays monotonic and
// bounded where the fit has no data (large filter swings, start-up transients).

// Odd transfer in volts of vid: v + c3 v^3 + c5 v^5 + c7 v^7 for |v| <= vm, tangent line beyond.
// c3 is the cubic term relative to gm: c3 > 0 the cell expands (gm rises with amplitude),
// c3 < 0 it compresses. Its sign decides the phase of the third harmonic.
analog function real gm_odd;
    input v, c3, c5, c7, vm;
    real v, c3, c5, c7, vm;
    real u, u2;
    begin
        u = (v > vm) ? vm : ((v < -vm) ? -vm : v);
        u2 = u * u;
        gm_odd = u * (1.0 + u2 * (c3 + u2 * (c5 + c7 * u2)))
               + (1.0 + u2 * (3.0 * c3 + u2 * (5.0 * c5 + 7.0 * c7 * u2))) * (v - u);
    end
endfunction

// Even transfer (A): e2 v^2 + e4 v^4, the same on both outputs (a common-mode current); also the
// unit's rail current against vid (qe2, qe4).
analog function real gm_even;
    input v, e2, e4, vm;
    real v, e2, e4, vm;
    real u, u2;
    begin
        u = (v > vm) ? vm : ((v < -vm) ? -vm : v);
        u2 = u * u;
        gm_even = u2 * (e2 + e4 * u2) + (2.0 * e2 * u + 4.0 * e4 * u2 * u) * (v - u);
    end
endfunction

// Cubic a1 x + a2 x^2 + a3 x^3 for |x| <= xm, tangent line beyond (CM terms, tuning curve).
analog function real poly3c;
    input x, a1, a2, a3, xm;
    real x, a1, a2, a3, xm;
    real u;
    begin
        u = (x > xm) ? xm : ((x < -xm) ? -xm : x);
        poly3c = u * (a1 + u * (a2 + u * a3)) + (a1 + u * (2.0 * a2 + 3.0 * a3 * u)) * (x - u);
    end
endfunction

// Quartic a1 x + a2 x^2 + a3 x^3 + a4 x^4 for |x| <= xm, tangent line beyond (exponent of gm
// against the input CM, which peaks near the CM ground at the hot/fast corners).
analog function real poly4c;
    input x, a1, a2, a3, a4, xm;
    real x, a1, a2, a3, a4, xm;
    real u;
    begin
        u = (x > xm) ? xm : ((x < -xm) ? -xm : x);
        poly4c = u * (a1 + u * (a2 + u * (a3 + u * a4)))
               + (a1 + u * (2.0 * a2 + u * (3.0 * a3 + 4.0 * a4 * u))) * (x - u);
    end
endfunction
