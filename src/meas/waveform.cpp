// Waveform files and traces
#include "meas/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Drop case and the v( ) and i( ) wrappers, so v(XLANE.TP3) matches xlane.tp3 and i(vdd) matches vdd#branch
std::string plain_name(const std::string& name)
{
    std::string text = lower(name);
    const bool wrapped = text.size() > 3 && text[1] == '(' && text.back() == ')';
    if (wrapped && text[0] == 'v')
        return text.substr(2, text.size() - 3);
    if (wrapped && text[0] == 'i')
        return text.substr(2, text.size() - 3) + "#branch";
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string column_list(const std::vector<std::string>& names)
{
    std::string text;
    const std::size_t shown = std::min<std::size_t>(names.size(), 12);
    for (std::size_t k = 0; k < shown; ++k)
        text += (k ? " " : "") + names[k];
    if (names.size() > shown)
        text += " ... (" + std::to_string(names.size()) + " columns)";
    return text;
}

}

std::size_t Table::index_of(const std::string& name) const
{
    // exact name first
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name)
            return k;

    // then case and v( ) insensitive, which must be unique
    const std::string wanted = plain_name(name);
    std::size_t found = names.size();
    for (std::size_t k = 0; k < names.size(); ++k) {
        if (plain_name(names[k]) != wanted)
            continue;
        if (found != names.size())
            throw Error(source + ": column '" + name + "' is ambiguous ('" + names[found] + "', '" + names[k] + "')");
        found = k;
    }
    if (found == names.size())
        throw Error(source + ": no column '" + name + "'; columns are: " + column_list(names));
    return found;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    return columns[index_of(name)];
}

Table read_wrdata(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open waveform file");
    return parse_wrdata(in, path);
}

Table parse_wrdata(std::istream& in, const std::string& source)
{
    Table table;
    table.source = source;

    // header of vector names
    std::string line;
    std::size_t line_number = 0;
    while (table.names.empty() && std::getline(in, line)) {
        ++line_number;
        table.names = split(line);
    }
    if (table.names.size() < 2)
        throw Error(source + ": no header line of vector names (write it with set wr_vecnames)");
    if (lower(table.names.front()) != "time")
        throw Error(source + ": first column is '" + table.names.front() + "', expected time");
    for (std::size_t k = 1; k < table.names.size(); ++k)
        if (lower(table.names[k]) == "time")
            throw Error(source + ": more than one time column (write it with set wr_singlescale)");
    table.columns.assign(table.names.size(), {});

    // rows of numbers
    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = source + " line " + std::to_string(line_number);
        if (fields.size() != table.names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " values, expected "
                        + std::to_string(table.names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            const char* text = fields[k].c_str();
            char* end = nullptr;
            const double value = std::strtod(text, &end);
            if (end == text || *end != '\0')
                throw Error(where + ": cannot read '" + fields[k] + "' in column " + table.names[k]);
            if (!std::isfinite(value))
                throw Error(where + ": value '" + fields[k] + "' in column " + table.names[k] + " is not finite");
            table.columns[k].push_back(value);
        }
        const std::vector<double>& time = table.columns.front();
        if (time.size() > 1 && time[time.size() - 1] < time[time.size() - 2])
            throw Error(where + ": time runs backwards");
    }
    if (table.rows() < 2)
        throw Error(source + ": " + std::to_string(table.rows()) + " samples, need at least 2");
    return table;
}

bool Trace::covers(double from_ps, double to_ps) const
{
    return from_ps >= start_ps() && to_ps <= end_ps();
}

double Trace::at(double t_ps) const
{
    if (!(t_ps >= start_ps() && t_ps <= end_ps())) {
        std::ostringstream text;
        text << name << ": time " << t_ps << " ps is outside the waveform (" << start_ps() << " to " << end_ps()
             << " ps)";
        throw Error(text.str());
    }
    const auto after = std::upper_bound(time_ps.begin(), time_ps.end(), t_ps);
    if (after == time_ps.end())
        return value.back();
    const std::size_t k = static_cast<std::size_t>(after - time_ps.begin());
    const double fraction = (t_ps - time_ps[k - 1]) / (time_ps[k] - time_ps[k - 1]);
    return value[k - 1] + fraction * (value[k] - value[k - 1]);
}

Trace trace(const Table& table, const std::string& column)
{
    Trace result;
    result.name = column;
    result.value = table.column(column);
    result.time_ps.reserve(table.rows());
    for (double t : table.columns.front())
        result.time_ps.push_back(t * 1e12);
    return result;
}

Trace difference(const Table& table, const std::string& positive, const std::string& negative)
{
    Trace result = trace(table, positive);
    const std::vector<double>& other = table.column(negative);
    for (std::size_t k = 0; k < result.value.size(); ++k)
        result.value[k] -= other[k];
    result.name = positive + " - " + negative;
    return result;
}

Trace signal(const Table& table, const std::vector<std::string>& columns)
{
    if (columns.size() == 1)
        return trace(table, columns.front());
    if (columns.size() == 2)
        return difference(table, columns[0], columns[1]);
    throw Error("a signal is one differential column or a positive and a negative column");
}

Edge parse_edge(const std::string& text)
{
    if (text == "rising")
        return Edge::rising;
    if (text == "falling")
        return Edge::falling;
    if (text == "both")
        return Edge::both;
    throw Error("edge must be rising, falling or both, not '" + text + "'");
}

std::vector<double> crossings(const Trace& trace, double level, Edge edge, double from_ps, double to_ps)
{
    std::vector<double> times;
    for (std::size_t k = 1; k < trace.value.size(); ++k) {
        const double before = trace.value[k - 1] - level;
        const double after = trace.value[k] - level;
        const bool rising = before < 0 && after >= 0;
        const bool falling = before >= 0 && after < 0;
        if (!(rising && edge != Edge::falling) && !(falling && edge != Edge::rising))
            continue;

        // interpolate the crossing between the two samples
        const double t0 = trace.time_ps[k - 1];
        const double t1 = trace.time_ps[k];
        const double t = t0 + (t1 - t0) * before / (before - after);
        if (t >= from_ps && t <= to_ps)
            times.push_back(t);
    }
    return times;
}

std::vector<int> read_levels(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open symbol file");
    std::vector<int> levels;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty() || fields.front()[0] == '#')
            continue;
        const std::string where = path + " line " + std::to_string(line_number);

        // indexed lines must count up from 0
        if (fields.size() > 1 && fields[0] != std::to_string(levels.size()))
            throw Error(where + ": symbol index '" + fields[0] + "', expected " + std::to_string(levels.size()));
        const std::string& field = fields.size() > 1 ? fields[1] : fields[0];
        if (field != "-3" && field != "-1" && field != "1" && field != "+1" && field != "3" && field != "+3")
            throw Error(where + ": '" + field + "' is not a PAM4 level (-3, -1, 1 or 3)");
        levels.push_back(std::stoi(field));
    }
    if (levels.empty())
        throw Error(path + ": no symbols");
    return levels;
}

}
