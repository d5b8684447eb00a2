// Pattern and sampling files of the eye command
#pragma once

#include "simulator.hpp"

#include <string>
#include <utility>
#include <vector>

namespace model {

// Levels file of prbs_source: index, level, start (s), centre (s). Throws on a garbled line.
std::vector<SymbolAt> read_levels(const std::string &path, double ui_ps);

// Sampling instants: symbol index and offset in ps from its start edge
std::vector<std::pair<long, double>> read_samples(const std::string &path);

} // namespace model
