// Waveform files and traces
#pragma once

#include <istream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Columns of one ngspice wrdata file (wr_singlescale, wr_vecnames)
struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    std::size_t index_of(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

Table read_wrdata(const std::string& path);
Table parse_wrdata(std::istream& in, const std::string& source);

// One signal against time, time in ps
struct Trace {
    std::string name;
    std::vector<double> time_ps;
    std::vector<double> value;

    double start_ps() const { return time_ps.front(); }
    double end_ps() const { return time_ps.back(); }
    bool covers(double from_ps, double to_ps) const;
    double at(double t_ps) const;
};

Trace trace(const Table& table, const std::string& column);
Trace difference(const Table& table, const std::string& positive, const std::string& negative);

// One column as it is, or the difference of a positive and a negative column
Trace signal(const Table& table, const std::vector<std::string>& columns);

enum class Edge { rising, falling, both };

Edge parse_edge(const std::string& text);

constexpr double no_limit = std::numeric_limits<double>::infinity();

std::vector<double> crossings(const Trace& trace, double level, Edge edge,
                              double from_ps = -no_limit, double to_ps = no_limit);

// Sent PAM4 levels: a level (-3 -1 1 3) a line, or lines of symbol index and level
// followed by other fields, as prbs_source writes them; lines starting with # are skipped
std::vector<int> read_levels(const std::string& path);

}
