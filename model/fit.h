#pragma once

#include <complex>
#include <string>
#include <vector>

namespace elk {

struct AcPoint {
    double freq_hz;
    std::complex<double> transfer;  // v(out) / v(in)
    std::complex<double> impedance; // v(in) / i(in)
};

struct LadderFit {
    double r1_ohm, c1_f, r2_ohm, c2_f;
    double error_pct; // rms of the relative misfit over every point
};

// columns frequency hre him zre zim, as ngspice's wrdata writes them
std::vector<AcPoint> read_ac(const std::string& path);

LadderFit fit_lpf(const std::vector<AcPoint>& points);

// least-squares polynomial of the given degree through the points (x, y), coefficients from the
// constant term up. throws std::invalid_argument on fewer points than coefficients, unequal
// lengths or a value that is not finite
std::vector<double> fit_polynomial(const std::vector<double>& x, const std::vector<double>& y, int degree);

std::complex<double> ladder_transfer(double r1, double c1, double r2, double c2, double freq_hz);
std::complex<double> ladder_impedance(double r1, double c1, double r2, double c2, double freq_hz);

}
