#define JITTER_NO_MAIN
#include "../jitter.cpp"

#include <iostream>

namespace {

int failures = 0;

void check(bool ok, const std::string &what)
{
    std::cout << (ok ? "pass  " : "FAIL  ") << what << "\n";
    if (!ok)
        ++failures;
}

bool near(double got, double want, double tolerance)
{
    return std::fabs(got - want) <= tolerance * std::fabs(want);
}

// integral of a / (f^2 + fc^2) over the jitter band
double lorentzian(double a, double fc)
{
    return a / fc * (std::atan(jitter::band_high_hz / fc) - std::atan(jitter::band_low_hz / fc));
}

bool load(const std::string &cases, jitter::Loop &loop, jitter::Noise &noise, const std::string &noise_file)
{
    jitter::Params lp, np;
    std::string error;
    return jitter::read_params(cases + "/loop_first_order.txt", lp, error) && jitter::read_loop(lp, loop, error) &&
           jitter::read_params(cases + "/" + noise_file, np, error) && jitter::read_noise(np, noise, error);
}

int run_tool(const std::string &noise_file, const std::string &loop_file)
{
    std::string a = "jitter", b = noise_file, c = loop_file;
    char *argv[] = {a.data(), b.data(), c.data(), nullptr};
    return jitter::run(3, argv);
}

} // namespace

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_jitter CASES_DIR\n";
        return 2;
    }
    const std::string cases = argv[1];
    const double pi = jitter::pi;
    const double fout = 800e6;
    const double fc = 0.5 * 64e6 / 16;

    // white ring noise through a first-order loop
    {
        jitter::Loop loop{};
        jitter::Noise noise{};
        const bool loaded = load(cases, loop, noise, "noise_ring_white.txt");
        check(loaded, "first-order case loads");
        if (loaded) {
            const double a = 2 * 1e-10 * 1e12;
            const double want = std::sqrt(lorentzian(a, fc)) / (2 * pi * fout);
            const jitter::Result r = jitter::integrate(loop, noise);
            check(near(r.ring, want, 0.002), "white ring through first-order loop: " + std::to_string(r.ring * 1e12) +
                                                  " ps against " + std::to_string(want * 1e12));
            check(near(r.rj, want, 0.002), "total equals the ring alone");
            check(std::fabs(r.ring_1mhz_dbc + 100) < 0.01, "ring at 1 MHz reads back -100 dBc/Hz");

            // the divider delay takes phase margin, so the loop peaks and lets more ring noise through
            loop.delay = 5e-9;
            check(jitter::integrate(loop, noise).ring > r.ring * 1.01, "divider delay adds jitter");
        }
    }

    // ring flicker, whose 1/f^3 part integrates to a logarithm through the same loop
    {
        jitter::Loop loop{};
        jitter::Noise noise{};
        if (load(cases, loop, noise, "noise_ring_flicker.txt")) {
            const double a = 2 * 1e-10 * 1e12, corner = 1e6;
            const auto log_part = [&](double f) { return std::log(f * f / (f * f + fc * fc)) / (2 * fc * fc); };
            const double flicker = a * corner * (log_part(jitter::band_high_hz) - log_part(jitter::band_low_hz));
            const double want = std::sqrt(lorentzian(a, fc) + flicker) / (2 * pi * fout);
            const jitter::Result r = jitter::integrate(loop, noise);
            check(near(r.ring, want, 0.002), "ring with 1 MHz flicker corner through first-order loop: " +
                                                 std::to_string(r.ring * 1e12) + " ps against " +
                                                 std::to_string(want * 1e12));
        } else {
            check(false, "flicker case loads");
        }
    }

    // reference edge jitter, low-passed and times n_div squared
    {
        jitter::Loop loop{};
        jitter::Noise noise{};
        if (load(cases, loop, noise, "noise_ref_white.txt")) {
            const double fref = 50e6, sigma = 1e-12;
            const double sphi = std::pow(2 * pi * fref, 2) / fref * sigma * sigma;
            const double want = std::sqrt(16.0 * 16.0 * sphi * fc * fc * lorentzian(1, fc)) / (2 * pi * fout);
            const jitter::Result r = jitter::integrate(loop, noise);
            check(near(r.ref, want, 0.002), "reference edge jitter through first-order loop: " +
                                                std::to_string(r.ref * 1e12) + " ps against " +
                                                std::to_string(want * 1e12));
        } else {
            check(false, "reference case loads");
        }
    }

    // filter resistors, which with no capacitance put 4kT (r1 + r2) on vctrl
    {
        jitter::Loop loop{};
        jitter::Noise noise{};
        if (load(cases, loop, noise, "noise_ref_white.txt")) {
            noise.ref_jitter = 0;
            noise.temp_k = 300;
            const double e2 = 4 * jitter::boltzmann * 300 * (20e3 + 60e3);
            const double want = std::sqrt(64e6 * 64e6 * e2 * lorentzian(1, fc)) / (2 * pi * fout);
            const jitter::Result r = jitter::integrate(loop, noise);
            check(near(r.filter, want, 0.002), "filter resistors through first-order loop: " +
                                                   std::to_string(r.filter * 1e12) + " ps against " +
                                                   std::to_string(want * 1e12));
        } else {
            check(false, "filter case loads");
        }
    }

    // inputs that must fail
    check(run_tool(cases + "/noise_ring_white.txt", cases + "/loop_first_order.txt") == 0, "good inputs run");
    check(run_tool(cases + "/noise_missing.txt", cases + "/loop_first_order.txt") != 0, "missing entry fails");
    check(run_tool(cases + "/noise_ring_white.txt", cases + "/loop_garbled.txt") != 0, "garbled number fails");
    check(run_tool(cases + "/noise_nan.txt", cases + "/loop_first_order.txt") != 0, "nan fails");
    check(run_tool(cases + "/noise_ring_white.txt", cases + "/loop_no_equals.txt") != 0, "line without '=' fails");
    check(run_tool(cases + "/absent.txt", cases + "/loop_first_order.txt") != 0, "missing file fails");

    std::cout << (failures ? "jitter tests FAILED: " + std::to_string(failures) : std::string("jitter tests passed"))
              << "\n";
    return failures ? 1 : 0;
}
