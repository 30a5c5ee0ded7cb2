#pragma once

#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
};

struct Waveform {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
    bool contains(double t) const { return t >= from && t <= to; }
};

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

double parse_number(const std::string& text, const std::string& what);
long parse_count(const std::string& text, const std::string& what);

Table read_wrdata(const std::string& path);
Waveform column(const Table& table, const std::string& name);

Edges crossings(const Waveform& wave, double level);
std::vector<double> inside(const std::vector<double>& times, const Window& window);
double value_at(const Waveform& wave, double t);

}
