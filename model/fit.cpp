#include "fit.h"
#include "loop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace elk {

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

using Vector = std::array<double, 4>;

std::vector<double> misfit(const std::vector<AcPoint>& points, const Vector& log_values)
{
    double r1 = std::exp(log_values[0]), c1 = std::exp(log_values[1]);
    double r2 = std::exp(log_values[2]), c2 = std::exp(log_values[3]);
    std::vector<double> residual;
    for (const auto& point : points) {
        Complex h = (ladder_transfer(r1, c1, r2, c2, point.freq_hz) - point.transfer) / std::abs(point.transfer);
        Complex z = (ladder_impedance(r1, c1, r2, c2, point.freq_hz) - point.impedance) / std::abs(point.impedance);
        residual.insert(residual.end(), {h.real(), h.imag(), z.real(), z.imag()});
    }
    return residual;
}

double sum_of_squares(const std::vector<double>& residual)
{
    double sum = 0;
    for (double r : residual)
        sum += r * r;
    return sum;
}

Vector solve(std::array<Vector, 4> a, Vector b)
{
    for (int i = 0; i < 4; ++i) {
        int pivot = i;
        for (int k = i + 1; k < 4; ++k)
            if (std::abs(a[k][i]) > std::abs(a[pivot][i]))
                pivot = k;
        std::swap(a[i], a[pivot]);
        std::swap(b[i], b[pivot]);
        if (a[i][i] == 0)
            throw std::runtime_error("filter fit: singular system");
        for (int k = i + 1; k < 4; ++k) {
            double factor = a[k][i] / a[i][i];
            for (int j = i; j < 4; ++j)
                a[k][j] -= factor * a[i][j];
            b[k] -= factor * b[i];
        }
    }
    Vector x{};
    for (int i = 3; i >= 0; --i) {
        x[i] = b[i];
        for (int j = i + 1; j < 4; ++j)
            x[i] -= a[i][j] * x[j];
        x[i] /= a[i][i];
    }
    return x;
}

}

Complex ladder_transfer(double r1, double c1, double r2, double c2, double freq_hz)
{
    Complex s(0, 2 * pi * freq_hz);
    return 1.0 / (1.0 + s * (r1 * c1 + r2 * c2 + r1 * c2) + s * s * r1 * c1 * r2 * c2);
}

Complex ladder_impedance(double r1, double c1, double r2, double c2, double freq_hz)
{
    Complex s(0, 2 * pi * freq_hz);
    Complex tail = r2 + 1.0 / (s * c2);
    return r1 + 1.0 / (s * c1 + 1.0 / tail);
}

std::vector<AcPoint> read_ac(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::string line;
    std::getline(file, line);
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string name; header >> name;)
        names.push_back(name);
    if (names != std::vector<std::string>{"frequency", "hre", "him", "zre", "zim"})
        throw std::runtime_error(path + ": expected columns frequency hre him zre zim");

    std::vector<AcPoint> points;
    while (std::getline(file, line)) {
        std::istringstream row(line);
        std::vector<double> values;
        std::string word;
        while (row >> word) {
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size())
                throw std::runtime_error(path + ": not a number: '" + word + "'");
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != 5)
            throw std::runtime_error(path + ": a row needs five numbers");
        if (!points.empty() && values[0] <= points.back().freq_hz)
            throw std::runtime_error(path + ": frequency does not increase");
        points.push_back({values[0], {values[1], values[2]}, {values[3], values[4]}});
    }
    if (points.size() < 8)
        throw std::runtime_error(path + ": too few points to fit");
    return points;
}

// levenberg-marquardt on the logarithms of R1, C1, R2, C2
LadderFit fit_lpf(const std::vector<AcPoint>& points)
{
    const auto& low = points.front();
    const auto& high = points.back();
    double w_low = 2 * pi * low.freq_hz;

    // start: R1 from the input at the top frequency, total C and the first moment at the bottom
    double r1 = high.impedance.real();
    double c_total = -1 / (w_low * low.impedance.imag());
    double a1 = -low.transfer.imag() / w_low;
    double c2 = c_total / 4, c1 = c_total - c2;
    double r2 = std::max((a1 - r1 * c_total) / c2, r1);
    if (!(r1 > 0 && c1 > 0 && c2 > 0 && r2 > 0))
        throw std::runtime_error("filter fit: the data do not look like an RC ladder");

    Vector x{std::log(r1), std::log(c1), std::log(r2), std::log(c2)};
    auto residual = misfit(points, x);
    double cost = sum_of_squares(residual);
    double damping = 1e-3;
    for (int iteration = 0; iteration < 200 && cost > 1e-24; ++iteration) {
        std::vector<Vector> jacobian(residual.size());
        for (int j = 0; j < 4; ++j) {
            Vector moved = x;
            moved[j] += 1e-6;
            auto other = misfit(points, moved);
            for (size_t i = 0; i < residual.size(); ++i)
                jacobian[i][j] = (other[i] - residual[i]) / 1e-6;
        }
        std::array<Vector, 4> normal{};
        Vector gradient{};
        for (size_t i = 0; i < residual.size(); ++i)
            for (int j = 0; j < 4; ++j) {
                gradient[j] -= jacobian[i][j] * residual[i];
                for (int k = 0; k < 4; ++k)
                    normal[j][k] += jacobian[i][j] * jacobian[i][k];
            }
        bool improved = false;
        while (damping < 1e12) {
            auto damped = normal;
            for (int j = 0; j < 4; ++j)
                damped[j][j] *= 1 + damping;
            auto delta = solve(damped, gradient);
            Vector trial = x;
            for (int j = 0; j < 4; ++j)
                trial[j] += delta[j];
            auto trial_residual = misfit(points, trial);
            double trial_cost = sum_of_squares(trial_residual);
            if (trial_cost < cost) {
                bool small = std::abs(delta[0]) + std::abs(delta[1]) + std::abs(delta[2]) + std::abs(delta[3]) < 1e-10;
                x = trial;
                residual = trial_residual;
                cost = trial_cost;
                damping = std::max(damping / 10, 1e-9);
                improved = !small;
                break;
            }
            damping *= 10;
        }
        if (!improved)
            break;
    }
    double rms = std::sqrt(cost / residual.size());
    return {std::exp(x[0]), std::exp(x[1]), std::exp(x[2]), std::exp(x[3]), 100 * rms};
}

// normal equations (X^T X) a = X^T y with X[i][k] = x_i^k, by elimination with partial pivoting
std::vector<double> fit_polynomial(const std::vector<double>& x, const std::vector<double>& y, int degree)
{
    size_t m = degree + 1;
    if (degree < 0 || x.size() != y.size() || x.size() < m)
        throw std::invalid_argument("a polynomial fit of degree " + std::to_string(degree) + " needs at least "
                                    + std::to_string(m) + " points and a value at each");
    for (size_t i = 0; i < x.size(); ++i)
        if (!std::isfinite(x[i]) || !std::isfinite(y[i]))
            throw std::invalid_argument("a polynomial fit needs finite points");

    std::vector<std::vector<double>> a(m, std::vector<double>(m + 1, 0));
    for (size_t i = 0; i < x.size(); ++i) {
        std::vector<double> power(m, 1);
        for (size_t k = 1; k < m; ++k)
            power[k] = power[k - 1] * x[i];
        for (size_t j = 0; j < m; ++j) {
            for (size_t k = 0; k < m; ++k)
                a[j][k] += power[j] * power[k];
            a[j][m] += power[j] * y[i];
        }
    }

    for (size_t i = 0; i < m; ++i) {
        size_t pivot = i;
        for (size_t k = i + 1; k < m; ++k)
            if (std::abs(a[k][i]) > std::abs(a[pivot][i]))
                pivot = k;
        std::swap(a[i], a[pivot]);
        if (!(std::abs(a[i][i]) > 1e-12 * std::abs(a[0][0])))
            throw std::invalid_argument("a polynomial fit of degree " + std::to_string(degree) + " needs at least "
                                        + std::to_string(m) + " distinct points");
        for (size_t k = i + 1; k < m; ++k) {
            double factor = a[k][i] / a[i][i];
            for (size_t j = i; j <= m; ++j)
                a[k][j] -= factor * a[i][j];
        }
    }
    std::vector<double> coefficients(m);
    for (size_t i = m; i-- > 0;) {
        coefficients[i] = a[i][m];
        for (size_t j = i + 1; j < m; ++j)
            coefficients[i] -= a[i][j] * coefficients[j];
        coefficients[i] /= a[i][i];
    }
    return coefficients;
}

BandCurve BandCurve::fitted(std::vector<double> volts, std::vector<double> hz)
{
    BandCurve curve(std::move(volts), std::move(hz));
    size_t n = curve.volts_.size();
    if (n < least_fit_points)
        throw std::invalid_argument("a fitted curve needs at least " + std::to_string(least_fit_points)
                                    + " points, not " + std::to_string(n));

    // f(v) = sum of a_k x^k with x = (v - centre) / half_span, x from -1 to 1 over the points
    curve.centre_ = (curve.volts_.front() + curve.volts_.back()) / 2;
    curve.half_span_ = (curve.volts_.back() - curve.volts_.front()) / 2;
    std::vector<double> x;
    for (double v : curve.volts_)
        x.push_back((v - curve.centre_) / curve.half_span_);
    curve.coefficients_ = fit_polynomial(x, curve.hz_, fit_degree);

    for (size_t k = 0; k < n; ++k)
        curve.misfit_ = std::max(curve.misfit_, std::abs(curve.value(curve.volts_[k]) / curve.hz_[k] - 1));

    // the slope keeps the sign of the end points' secant, or the points are not one band's
    double secant = curve.hz_.back() - curve.hz_.front();
    for (int k = 0; k <= 64; ++k) {
        double v = curve.volts_.front() + (curve.volts_.back() - curve.volts_.front()) * k / 64;
        if (!(curve.slope(v) * secant > 0))
            throw std::invalid_argument("the fitted curve turns between its end points, at "
                                        + std::to_string(v) + " V");
    }
    return curve;
}

void BandCurve::evaluate_fit(double v, double& value, double& derivative) const
{
    double x = (std::clamp(v, volts_.front(), volts_.back()) - centre_) / half_span_;
    value = 0;
    derivative = 0;
    for (size_t k = coefficients_.size(); k-- > 0;) {
        derivative = derivative * x + value;
        value = value * x + coefficients_[k];
    }
    derivative /= half_span_;

    // straight beyond the end points
    if (v < volts_.front() || v > volts_.back())
        value += derivative * (v - std::clamp(v, volts_.front(), volts_.back()));
}

}
