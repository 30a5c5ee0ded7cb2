#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace jitter {

using Complex = std::complex<double>;
using Params = std::map<std::string, double>;

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr double band_low_hz = 10e3;
constexpr double band_high_hz = 25e6;

// 'name = value' lines. blank lines and '#' comments are skipped, and any other line fails
bool read_params(const std::string &path, Params &params, std::string &error)
{
    std::ifstream file(path);
    if (!file) {
        error = path + ": cannot open";
        return false;
    }
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string name, equals, value, extra;
        if (!(fields >> name) || name[0] == '#')
            continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (!(fields >> equals >> value) || equals != "=" || (fields >> extra)) {
            error = where + "expected 'name = value'";
            return false;
        }
        char *end = nullptr;
        const double parsed = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(parsed)) {
            error = where + "'" + value + "' is not a finite number";
            return false;
        }
        if (!params.emplace(name, parsed).second) {
            error = where + name + " is given twice";
            return false;
        }
    }
    return true;
}

bool take(const Params &params, const std::string &name, double least, double &value, std::string &error)
{
    const auto found = params.find(name);
    if (found == params.end()) {
        error = name + " is missing";
        return false;
    }
    if (!(found->second >= least)) {
        error = name + " is below " + std::to_string(least);
        return false;
    }
    value = found->second;
    return true;
}

struct Loop {
    double kpd, kvco, r1, c1, r2, c2, rpd, n, fref, fout, delay, vdda;
};

struct Noise {
    double temp_k, ring_freq, ring_white_1mhz_dbc, ring_corner, ring_exponent, ref_jitter, pd_jitter, pd_v2, pd_corner;
};

bool read_loop(const Params &p, Loop &loop, std::string &error)
{
    const double tiny = 1e-300;
    return take(p, "kpd_v_per_rad", tiny, loop.kpd, error) && take(p, "kvco_hz_per_v", tiny, loop.kvco, error) &&
           take(p, "r1_ohm", tiny, loop.r1, error) && take(p, "c1_f", 0, loop.c1, error) &&
           take(p, "r2_ohm", tiny, loop.r2, error) && take(p, "c2_f", 0, loop.c2, error) &&
           take(p, "rpd_ohm", 0, loop.rpd, error) && take(p, "n_div", 1, loop.n, error) &&
           take(p, "fref_hz", tiny, loop.fref, error) && take(p, "fout_hz", tiny, loop.fout, error) &&
           take(p, "divider_delay_s", 0, loop.delay, error) && take(p, "vdda_v", tiny, loop.vdda, error);
}

bool read_noise(const Params &p, Noise &noise, std::string &error)
{
    const double tiny = 1e-300;
    if (!(take(p, "temp_k", 0, noise.temp_k, error) && take(p, "ring_freq_hz", tiny, noise.ring_freq, error) &&
          take(p, "ring_flicker_corner_hz", 0, noise.ring_corner, error) &&
          take(p, "ring_flicker_exponent", tiny, noise.ring_exponent, error) &&
          take(p, "ref_edge_jitter_s", 0, noise.ref_jitter, error) &&
          take(p, "pd_edge_jitter_s", 0, noise.pd_jitter, error) && take(p, "pd_noise_v2_hz", 0, noise.pd_v2, error) &&
          take(p, "pd_flicker_corner_hz", 0, noise.pd_corner, error)))
        return false;
    return take(p, "ring_white_dbc_hz_at_1mhz", -1e300, noise.ring_white_1mhz_dbc, error);
}

struct Transfers {
    Complex open;      // open loop, reference phase to divided phase
    Complex ladder;    // detector output to vctrl
    Complex ladder_r2; // source in series with r2 to vctrl
};

Transfers transfers(const Loop &loop, double f)
{
    const Complex s(0, 2 * pi * f);

    // the detector drives the ladder through its own resistance, so rpd adds to r1
    const double rs = loop.rpd + loop.r1;
    const Complex y1(1 / rs), y2(1 / loop.r2);
    const Complex ya = s * loop.c1, yb = s * loop.c2;

    // nodal equations at mid and vctrl, with u behind rs and e2 in series with r2
    const Complex a11 = y1 + ya + y2, a12 = -y2, a22 = y2 + yb;
    const Complex det = a11 * a22 - a12 * a12;
    Transfers t;
    t.ladder = -a12 * y1 / det;
    t.ladder_r2 = (a11 - y2) * y2 / det;
    t.open = loop.kpd * t.ladder * (2 * pi * loop.kvco) / (s * loop.n) * std::exp(-s * loop.delay);
    return t;
}

// one-sided output phase noise at the oscillator, rad^2/Hz
struct Spectrum {
    double ring, free_ring, ref, pd, filter;
    double total() const { return ring + ref + pd + filter; }
};

Spectrum spectrum(const Loop &loop, const Noise &noise, double f)
{
    const Transfers t = transfers(loop, f);
    const double fvco = loop.n * loop.fref;
    const Complex one_plus = 1.0 + t.open;
    const double high_pass = std::norm(1.0 / one_plus);
    const double low_pass = std::norm(t.open / one_plus);

    Spectrum out;
    const double white = 2 * std::pow(10.0, noise.ring_white_1mhz_dbc / 10) * std::pow(1e6 / f, 2);
    out.free_ring = white * (1 + std::pow(noise.ring_corner / f, noise.ring_exponent)) * std::pow(fvco / noise.ring_freq, 2);
    out.ring = out.free_ring * high_pass;

    // edge jitter sampled at both edges of the reference folds into white phase noise
    const double edge = std::pow(2 * pi * loop.fref, 2) / loop.fref;
    out.ref = loop.n * loop.n * edge * noise.ref_jitter * noise.ref_jitter * low_pass;
    const double pd_phase = noise.pd_v2 * (1 + noise.pd_corner / f) / (loop.kpd * loop.kpd) +
                            edge * noise.pd_jitter * noise.pd_jitter;
    out.pd = loop.n * loop.n * pd_phase * low_pass;

    const double four_kt = 4 * boltzmann * noise.temp_k;
    const double vctrl = four_kt * (loop.r1 * std::norm(t.ladder) + loop.r2 * std::norm(t.ladder_r2));
    out.filter = vctrl * std::pow(loop.kvco / f, 2) * high_pass;
    return out;
}

struct Result {
    double rj, ring, ref, pd, filter, ring_1mhz_dbc, ring_1mhz_closed_dbc;
    bool finite() const
    {
        return std::isfinite(rj) && std::isfinite(ring) && std::isfinite(ref) && std::isfinite(pd) &&
               std::isfinite(filter) && std::isfinite(ring_1mhz_dbc) && std::isfinite(ring_1mhz_closed_dbc);
    }
};

double to_seconds(double integral, const Loop &loop)
{
    const double fvco = loop.n * loop.fref;
    return std::sqrt(integral * std::pow(loop.fout / fvco, 2)) / (2 * pi * loop.fout);
}

double dbc(double phase_noise) { return 10 * std::log10(phase_noise / 2); }

// trapezoids in ln f, integrand S(f) f
Result integrate(const Loop &loop, const Noise &noise, int points_per_decade = 400)
{
    const double decades = std::log10(band_high_hz / band_low_hz);
    const int steps = static_cast<int>(std::ceil(decades * points_per_decade));
    const double du = std::log(band_high_hz / band_low_hz) / steps;
    double sum[4] = {0, 0, 0, 0};
    for (int i = 0; i <= steps; ++i) {
        const double f = band_low_hz * std::exp(i * du);
        const Spectrum s = spectrum(loop, noise, f);
        const double weight = (i == 0 || i == steps) ? 0.5 : 1.0;
        sum[0] += weight * s.ring * f * du;
        sum[1] += weight * s.ref * f * du;
        sum[2] += weight * s.pd * f * du;
        sum[3] += weight * s.filter * f * du;
    }
    Result r;
    r.ring = to_seconds(sum[0], loop);
    r.ref = to_seconds(sum[1], loop);
    r.pd = to_seconds(sum[2], loop);
    r.filter = to_seconds(sum[3], loop);
    r.rj = to_seconds(sum[0] + sum[1] + sum[2] + sum[3], loop);
    const Spectrum at_1mhz = spectrum(loop, noise, 1e6);
    const double scale = std::pow(loop.fout / (loop.n * loop.fref), 2);
    r.ring_1mhz_dbc = dbc(at_1mhz.free_ring * scale);
    r.ring_1mhz_closed_dbc = dbc(at_1mhz.ring * scale);
    return r;
}

bool write_table(const std::string &path, const Loop &loop, const Noise &noise, std::string &error)
{
    std::ofstream out(path);
    if (!out) {
        error = path + ": cannot write";
        return false;
    }
    const double scale = std::pow(loop.fout / (loop.n * loop.fref), 2);
    out << "# estimate from the ring's impulse sensitivity and .noise, output phase noise in dBc/Hz\n";
    out << "# offset_hz ring ref pd filter total free_ring\n";
    const int per_decade = 20;
    const double decades = std::log10(band_high_hz / band_low_hz);
    const int steps = static_cast<int>(std::ceil(decades * per_decade));
    char line[256];
    for (int i = 0; i <= steps; ++i) {
        const double f = band_low_hz * std::pow(band_high_hz / band_low_hz, static_cast<double>(i) / steps);
        const Spectrum s = spectrum(loop, noise, f);
        std::snprintf(line, sizeof line, "%.6e %.3f %.3f %.3f %.3f %.3f %.3f\n", f, dbc(s.ring * scale),
                      dbc(s.ref * scale), dbc(s.pd * scale), dbc(s.filter * scale), dbc(s.total() * scale),
                      dbc(s.free_ring * scale));
        out << line;
    }
    return static_cast<bool>(out);
}

int run(int argc, char **argv)
{
    if (argc < 3 || argc > 4) {
        std::fprintf(stderr, "usage: jitter NOISE_PARAMS LOOP_PARAMS [PSD_OUT]\n");
        return 2;
    }
    Params noise_params, loop_params;
    Loop loop{};
    Noise noise{};
    std::string error;
    if (!read_params(argv[1], noise_params, error) || !read_noise(noise_params, noise, error) ||
        !read_params(argv[2], loop_params, error) || !read_loop(loop_params, loop, error)) {
        std::fprintf(stderr, "jitter: %s\n", error.c_str());
        return 1;
    }
    const Result r = integrate(loop, noise);
    if (!r.finite()) {
        std::fprintf(stderr, "jitter: the integral is not finite\n");
        return 1;
    }
    if (argc == 4 && !write_table(argv[3], loop, noise, error)) {
        std::fprintf(stderr, "jitter: %s\n", error.c_str());
        return 1;
    }
    std::printf("# random jitter, 10 kHz to 25 MHz: an estimate from the ring's impulse sensitivity and .noise\n");
    std::printf("rj_ps = %.4f\n", r.rj * 1e12);
    std::printf("rj_ring_ps = %.4f\n", r.ring * 1e12);
    std::printf("rj_ref_ps = %.4f\n", r.ref * 1e12);
    std::printf("rj_pd_ps = %.4f\n", r.pd * 1e12);
    std::printf("rj_filter_ps = %.4f\n", r.filter * 1e12);
    std::printf("ring_l1mhz_dbc_hz = %.3f\n", r.ring_1mhz_dbc);
    std::printf("ring_l1mhz_closed_dbc_hz = %.3f\n", r.ring_1mhz_closed_dbc);
    return 0;
}

} // namespace jitter

#ifndef JITTER_NO_MAIN
int main(int argc, char **argv) { return jitter::run(argc, argv); }
#endif
