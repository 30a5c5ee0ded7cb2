#pragma once

#include "wave.h"

#include <string>
#include <utility>
#include <vector>

namespace meas {

using Figures = std::vector<std::pair<std::string, double>>;

struct BandPoint {
    long band;
    double vctrl;
    double freq_mhz;
};

struct BandGuard {
    double vctrl_from, vctrl_to;
    double serve_from_mhz, serve_to_mhz;
};

struct HeldWindow {
    double vctrl_from, vctrl_to;
};

enum class Edge { rising, falling };

// one signal of a clock chain, with the edges of the signal before it that make its own
// rising and falling edges (ignored for the first signal)
struct ChainStage {
    Waveform wave;
    double level;
    Edge rise_from = Edge::rising;
    Edge fall_from = Edge::falling;
};

struct ChainDelay {
    double total_s = 0;
    std::vector<double> stage_s;
    size_t edges = 0;
};

ChainStage toggle(const Waveform& wave, double level, Edge clock);
ChainStage buffer(const Waveform& wave, double level, bool inverting = false);
ChainDelay chain_delay(const std::vector<ChainStage>& chain, const Window& window);

Figures period(const Waveform& wave, double level, const Window& window);
Figures duty(const Waveform& wave, double level, const Window& window);
Figures stretch(const Waveform& wave, double level, double t_step, long cycles);
Figures pulse(const Waveform& wave, double level, const Window& window);
Figures spur(const Waveform& wave, double level, double fref, const Window& window);
Figures spur_windows(const Waveform& wave, double level, double fref, const Window& window,
                     const Waveform& divider, double divider_level, long cycles);
Figures lock(const Waveform& ref, const Waveform& div, double level, long cycles);
Figures lock_time(const Waveform& enable, const Waveform& locked, double level);
Figures mean(const Waveform& wave, const Window& window);
Figures delay(const std::vector<ChainStage>& chain, const Window& window);

std::vector<BandPoint> read_band_table(const std::string& path);
Figures bands(const std::vector<BandPoint>& points);
Figures bands(const std::vector<BandPoint>& points, const BandGuard& guard);
Figures bands(const std::vector<BandPoint>& points, const BandGuard& guard, const HeldWindow& held);

}
