#include "loop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace elk {

namespace {

struct ParamError : std::runtime_error {
    ParamError(const std::string& path, int line, const std::string& what)
        : std::runtime_error(path + ":" + std::to_string(line) + ": " + what) {}
};

double number(const std::string& text, const std::string& path, int line)
{
    size_t used = 0;
    double value;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw ParamError(path, line, "not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value))
        throw ParamError(path, line, "not a number: '" + text + "'");
    return value;
}

int code(const std::string& text, const std::string& path, int line)
{
    double value = number(text, path, line);
    if (value != std::floor(value) || value < 0 || value >= band_count)
        throw ParamError(path, line, "band code out of range: '" + text + "'");
    return static_cast<int>(value);
}

// the next line that holds anything once its comment is cut, split at white space
bool next_fields(std::istream& file, std::vector<std::string>& fields, int& line)
{
    std::string text;
    while (std::getline(file, text)) {
        ++line;
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        fields.clear();
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (!fields.empty())
            return true;
    }
    return false;
}

}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    Params p;
    std::map<std::string, double*> scalars{
        {"vdda_v", &p.vdda_v},       {"vcore_v", &p.vcore_v},
        {"pd_high_v", &p.pd_high_v}, {"pd_low_v", &p.pd_low_v},
        {"rpd_ohm", &p.rpd_ohm},     {"r1_ohm", &p.r1_ohm},
        {"c1_f", &p.c1_f},           {"r2_ohm", &p.r2_ohm},
        {"c2_f", &p.c2_f},           {"div_delay_s", &p.div_delay_s},
        {"div4_delay_s", &p.div4_delay_s},
        {"lo_on_v", &p.lo_on_v},     {"lo_off_v", &p.lo_off_v},
        {"hi_on_v", &p.hi_on_v},     {"hi_off_v", &p.hi_off_v},
    };
    std::map<std::string, double*> levels{
        {"curve_vcore_low_v", &p.curve_vcore_low_v}, {"curve_vcore_high_v", &p.curve_vcore_high_v}};
    std::set<std::string> seen;
    std::set<int> bands, high_bands;

    // band lines wait for vdda_v, which may come after them
    struct FractionLine {
        int band;
        int line;
        std::vector<double> hz;
    };
    std::vector<FractionLine> fraction_lines;

    std::vector<std::string> fields;
    int line = 0;
    while (next_fields(file, fields, line)) {

        // band table, seven points at fixed fractions of vdda or points of its own, interpolated
        // or fitted, and curves at the higher vcore level
        bool fit = fields[0] == "fit" || fields[0] == "fit_high";
        if (fields[0] == "band" || fields[0] == "curve" || fields[0] == "curve_high" || fit) {
            if (fields.size() < 2)
                throw ParamError(path, line, "a " + fields[0] + " line needs a band code");
            int band = code(fields[1], path, line);
            bool high = fields[0] == "curve_high" || fields[0] == "fit_high";
            if (!(high ? high_bands : bands).insert(band).second)
                throw ParamError(path, line, "band " + fields[1] + " repeated");
            std::vector<double> values;
            for (size_t k = 2; k < fields.size(); ++k)
                values.push_back(number(fields[k], path, line));
            if (fields[0] == "band") {
                if (values.size() != band_line_fractions.size())
                    throw ParamError(path, line, "a band line needs a code and seven frequencies");
                fraction_lines.push_back({band, line, values});
                continue;
            }
            if (values.size() % 2 != 0)
                throw ParamError(path, line, "a " + fields[0] + " line needs pairs of vctrl and frequency");
            std::vector<double> volts, hz;
            for (size_t k = 0; k < values.size(); k += 2) {
                volts.push_back(values[k]);
                hz.push_back(values[k + 1]);
            }
            try {
                (high ? p.curves_high : p.curves)[band] = fit ? BandCurve::fitted(volts, hz) : BandCurve(volts, hz);
            } catch (const std::invalid_argument& error) {
                throw ParamError(path, line, error.what());
            }
            continue;
        }

        // name = value
        if (fields.size() != 3 || fields[1] != "=")
            throw ParamError(path, line, "expected 'name = value'");
        double* target = nullptr;
        if (auto entry = scalars.find(fields[0]); entry != scalars.end())
            target = entry->second;
        else if (auto level = levels.find(fields[0]); level != levels.end())
            target = level->second;
        if (!target)
            throw ParamError(path, line, "unknown name '" + fields[0] + "'");
        if (!seen.insert(fields[0]).second)
            throw ParamError(path, line, "'" + fields[0] + "' repeated");
        *target = number(fields[2], path, line);
    }

    for (const auto& [name, value] : scalars)
        if (!seen.count(name))
            throw std::runtime_error(path + ": '" + name + "' missing");
    if (bands.empty())
        throw std::runtime_error(path + ": no band line");

    // curves at two vcore levels, or at one with neither level named
    if (seen.count("curve_vcore_low_v") != seen.count("curve_vcore_high_v"))
        throw std::runtime_error(path + ": curve_vcore_low_v and curve_vcore_high_v go together");
    if (seen.count("curve_vcore_low_v")) {
        if (!(p.curve_vcore_high_v > p.curve_vcore_low_v && p.curve_vcore_low_v > 0))
            throw std::runtime_error(path + ": curve_vcore_high_v must lie above curve_vcore_low_v");
        if (high_bands != bands)
            throw std::runtime_error(path + ": every band needs a curve at each vcore level, and only those bands");
    } else if (!high_bands.empty()) {
        throw std::runtime_error(path + ": curve_high lines without curve_vcore_low_v and curve_vcore_high_v");
    }

    // checks on values
    for (const char* name : {"vdda_v", "vcore_v", "r1_ohm", "c1_f", "r2_ohm", "c2_f"})
        if (!(*scalars[name] > 0))
            throw std::runtime_error(path + ": '" + std::string(name) + "' must be positive");
    if (p.rpd_ohm < 0 || p.div_delay_s < 0 || p.div4_delay_s < 0)
        throw std::runtime_error(path + ": negative resistance or delay");
    if (!(p.pd_high_v > p.pd_low_v))
        throw std::runtime_error(path + ": pd_high_v must lie above pd_low_v");
    if (p.lo_on_v > p.lo_off_v || p.hi_off_v > p.hi_on_v || !(p.lo_off_v < p.hi_off_v))
        throw std::runtime_error(path + ": window thresholds out of order");

    for (const auto& entry : fraction_lines) {
        std::array<double, band_line_fractions.size()> hz{};
        std::copy(entry.hz.begin(), entry.hz.end(), hz.begin());
        try {
            p.curves[entry.band] = band_line_curve(p.vdda_v, hz);
        } catch (const std::invalid_argument& error) {
            throw ParamError(path, entry.line, error.what());
        }
    }
    return p;
}

ClockTree read_clock_tree(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    // keys of the routed tree other than the sample skews are read and left unused
    std::map<std::string, double> values;
    std::vector<std::string> fields;
    int line = 0;
    while (next_fields(file, fields, line)) {
        if (fields.size() != 3 || fields[1] != "=")
            throw ParamError(path, line, "expected 'name = value'");
        if (!values.emplace(fields[0], number(fields[2], path, line)).second)
            throw ParamError(path, line, "'" + fields[0] + "' repeated");
    }

    ClockTree tree;
    for (auto [name, seconds] : {std::pair{"sample_skew_min_ns", &tree.sample_skew_min_s},
                                 std::pair{"sample_skew_max_ns", &tree.sample_skew_max_s}}) {
        auto entry = values.find(name);
        if (entry == values.end())
            throw std::runtime_error(path + ": '" + name + "' missing");
        *seconds = entry->second * 1e-9;
    }
    if (tree.sample_skew_min_s > tree.sample_skew_max_s)
        throw std::runtime_error(path + ": sample_skew_min_ns lies above sample_skew_max_ns");
    return tree;
}

}
