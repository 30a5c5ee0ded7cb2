#include "wave.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c); });
}

}

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(what + ": not a number: '" + text + "'");
    return value;
}

long parse_count(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || errno == ERANGE || value < 1)
        throw Error(what + ": not a positive whole number: '" + text + "'");
    return value;
}

Table read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    Table table;
    table.path = path;
    std::string line;
    while (std::getline(file, line) && blank(line)) {
    }
    table.names = split(line);
    if (table.names.size() < 2)
        throw Error(path + ": no header line with time and at least one signal");
    table.columns.resize(table.names.size());

    long number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (blank(line))
            continue;
        std::string where = path + ":" + std::to_string(number);

        // strtod walk instead of split, because files run to millions of rows
        const char* cursor = line.c_str();
        size_t field = 0;
        while (true) {
            while (std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (*cursor == '\0')
                break;
            char* end = nullptr;
            double value = std::strtod(cursor, &end);
            if (end == cursor || !(*end == '\0' || std::isspace(static_cast<unsigned char>(*end)))
                || !std::isfinite(value))
                throw Error(where + ": garbled number");
            if (field == table.names.size())
                throw Error(where + ": more fields than the header");
            table.columns[field++].push_back(value);
            cursor = end;
        }
        if (field != table.names.size())
            throw Error(where + ": short line, " + std::to_string(field) + " of "
                        + std::to_string(table.names.size()) + " fields");

        const auto& time = table.columns[0];
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw Error(where + ": time does not increase");
    }
    if (table.columns[0].size() < 2)
        throw Error(path + ": fewer than two data rows");
    return table;
}

Waveform column(const Table& table, const std::string& name)
{
    std::string wanted = lower(name);
    for (size_t i = 1; i < table.names.size(); ++i) {
        if (lower(table.names[i]) == wanted)
            return {table.names[i], table.columns[0], table.columns[i]};
    }
    throw Error(table.path + ": no column '" + name + "'");
}

Edges crossings(const Waveform& wave, double level)
{
    Edges edges;
    const auto& t = wave.time;
    const auto& v = wave.value;
    bool high = v[0] >= level;
    for (size_t i = 1; i < t.size(); ++i) {
        bool now = v[i] >= level;
        if (now == high)
            continue;
        double at = t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]);
        (now ? edges.rising : edges.falling).push_back(at);
        high = now;
    }
    return edges;
}

std::vector<double> inside(const std::vector<double>& times, const Window& window)
{
    std::vector<double> kept;
    for (double t : times)
        if (window.contains(t))
            kept.push_back(t);
    return kept;
}

double value_at(const Waveform& wave, double t)
{
    const auto& time = wave.time;
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return wave.value.front();
    if (upper == time.end())
        return wave.value.back();
    size_t i = static_cast<size_t>(upper - time.begin());
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return wave.value[i - 1] + fraction * (wave.value[i] - wave.value[i - 1]);
}

}
