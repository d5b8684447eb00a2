// Pattern and sampling files of the eye command

#include "pattern_files.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

std::runtime_error garbled(const std::string &path, int number, const std::string &what)
{
    return std::runtime_error(path + ":" + std::to_string(number) + ": " + what);
}

bool blank(const std::string &line) { return line.find_first_not_of(" \t\r") == std::string::npos; }

} // namespace

std::vector<SymbolAt> read_levels(const std::string &path, double ui_ps)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<SymbolAt> symbols;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (blank(line) || line[line.find_first_not_of(" \t")] == '#')
            continue;
        std::istringstream fields(line);
        long index;
        int level;
        double start_s, centre_s;
        std::string extra;
        if (!(fields >> index >> level >> start_s >> centre_s) || (fields >> extra) || !std::isfinite(start_s))
            throw garbled(path, number, "garbled line");
        if (index != long(symbols.size()) || (level != -3 && level != -1 && level != 1 && level != 3))
            throw garbled(path, number, "bad index or level");
        if (!symbols.empty() && std::fabs(start_s * 1e12 - symbols.back().start_ps - ui_ps) > 0.01 * ui_ps)
            throw garbled(path, number, "symbol spacing is not the UI");
        symbols.push_back({level, start_s * 1e12});
    }
    if (symbols.empty())
        throw std::runtime_error(path + " holds no symbols");
    return symbols;
}

std::vector<std::pair<long, double>> read_samples(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<std::pair<long, double>> samples;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        if (blank(line))
            continue;
        std::istringstream fields(line);
        long index;
        double offset_ps;
        std::string extra;
        if (!(fields >> index >> offset_ps) || (fields >> extra) || !std::isfinite(offset_ps))
            throw garbled(path, number, "garbled line");
        samples.push_back({index, offset_ps});
    }
    if (samples.empty())
        throw std::runtime_error(path + " holds no samples");
    return samples;
}

} // namespace model
