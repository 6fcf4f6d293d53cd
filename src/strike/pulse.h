#pragma once

#include <functional>
#include <vector>

namespace amtis {

// strike currents of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key
// Parameters in Circuit Level SEU Simulations" (Ness, Hescott, Lilja), Section IV.A. Times in ps,
// charge in fC, current in fC/ps (mA). Both pulses integrate to the charge over [0, infinity).

// eq. 2, double exponential; 0 before the strike
double pulse_i1(double t, double charge, double ta, double tb);

// eq. 3, single parameter; 0 before the strike
double pulse_i2(double t, double charge, double tau);

// adaptive Gauss-Kronrod (7/15 points), stops when the summed error estimate is within
// relative_tolerance of the integral
double integrate(const std::function<double(double)> &f, double from, double to, double relative_tolerance);

// numeric charge of a pulse, cut where the remaining tail is below 1e-12 of the charge
double pulse_charge_i1(double charge, double ta, double tb);
double pulse_charge_i2(double charge, double tau);

// golden-section search for a minimum in [low, high]; evaluates f exactly steps + 2 times and
// returns the best point it evaluated
double golden_section(const std::function<double(double)> &f, double low, double high, int steps);

// integral over t of (I1 - I2)^2 at unit charge, in closed form
double pulse_difference(double ta, double tb, double tau);

// tau of eq. 3 closest to eq. 2 in pulse_difference
double best_tau(double ta, double tb);

// tau = a tb^2 + b tb + c ta + d, in ps
struct TauFit {
    double a = 0, b = 0, c = 0, d = 0;
};

// eq. 4 as printed, kept for comparison only
TauFit paper_tau_fit();

double tau_of(const TauFit &fit, double ta, double tb);

// least squares of tau over the (ta, tb, tau) points; needs at least 8 points
TauFit fit_tau(const std::vector<double> &ta, const std::vector<double> &tb, const std::vector<double> &tau);

struct TauRefit {
    TauFit fit;
    double worst_against_optimum = 0;   // largest |fit - best_tau| over the grid, ps
    double worst_against_paper = 0;     // largest |fit - eq. 4| over the grid, ps
    int points = 0;
};

// eq. 4 fitted again on ta 10 to 110 ps (step 10) by tb 0.5 to 5 ps (step 0.5)
TauRefit refit_tau();

}  // namespace amtis
