// Command-line handling for the measurement tools
#include "meas/cli.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>

namespace meas {

Arguments::Arguments(std::string tool, std::string help, std::vector<Option> options)
    : tool_(std::move(tool)), help_(std::move(help)), options_(std::move(options))
{
}

const Option* Arguments::find(const std::string& name) const
{
    for (const Option& option : options_)
        if (option.name == name)
            return &option;
    return nullptr;
}

void Arguments::parse(int argc, char** argv)
{
    for (int k = 1; k < argc; ++k) {
        std::string word = argv[k];
        if (word == "--help" || word == "-h") {
            std::fputs(help_.c_str(), stdout);
            std::exit(0);
        }
        if (word.compare(0, 2, "--") != 0)
            throw UsageError("unexpected argument '" + word + "'");

        // accept --name=value as well as --name value
        std::string name = word.substr(2);
        std::vector<std::string> values;
        const std::size_t equals = name.find('=');
        if (equals != std::string::npos) {
            values.push_back(name.substr(equals + 1));
            name = name.substr(0, equals);
        }
        const Option* option = find(name);
        if (!option)
            throw UsageError("unknown option --" + name);
        if (given_.count(name))
            throw UsageError("option --" + name + " is given twice");

        if (option->arity == Arity::flag) {
            if (!values.empty())
                throw UsageError("option --" + name + " takes no value");
        } else {
            if (values.empty()) {
                if (k + 1 >= argc)
                    throw UsageError("option --" + name + " needs a value");
                values.push_back(argv[++k]);
            }
            const bool second = option->arity == Arity::one_or_two && k + 1 < argc
                                && std::string(argv[k + 1]).compare(0, 2, "--") != 0;
            if (second)
                values.push_back(argv[++k]);
        }
        given_[name] = values;
    }
}

bool Arguments::has(const std::string& name) const
{
    return given_.count(name) != 0;
}

const std::vector<std::string>& Arguments::values(const std::string& name) const
{
    const auto found = given_.find(name);
    if (found == given_.end())
        throw UsageError("missing --" + name);
    return found->second;
}

std::string Arguments::text(const std::string& name) const
{
    return values(name).front();
}

double Arguments::number(const std::string& name) const
{
    try {
        return parse_number(text(name));
    } catch (const UsageError& error) {
        throw UsageError("--" + name + ": " + error.what());
    }
}

double Arguments::number_or(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Arguments::integer(const std::string& name) const
{
    try {
        return parse_integer(text(name));
    } catch (const UsageError& error) {
        throw UsageError("--" + name + ": " + error.what());
    }
}

long Arguments::integer_or(const std::string& name, long fallback) const
{
    return has(name) ? integer(name) : fallback;
}

void Arguments::require_one_of(const std::vector<std::string>& names) const
{
    std::size_t given = 0;
    std::string list;
    for (const std::string& name : names) {
        given += has(name) ? 1 : 0;
        list += (list.empty() ? "--" : " or --") + name;
    }
    if (given != 1)
        throw UsageError("give exactly one of " + list);
}

double parse_number(const std::string& text)
{
    const char* start = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(start, &end);
    if (end == start || !std::isfinite(value))
        throw UsageError("'" + text + "' is not a number");

    // SPICE scale suffix, then any unit letters
    std::string rest(end);
    for (char& c : rest)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    double scale = 1.0;
    std::size_t used = 0;
    if (rest.compare(0, 3, "meg") == 0) {
        scale = 1e6;
        used = 3;
    } else if (!rest.empty()) {
        used = 1;
        switch (rest[0]) {
        case 'f': scale = 1e-15; break;
        case 'p': scale = 1e-12; break;
        case 'n': scale = 1e-9; break;
        case 'u': scale = 1e-6; break;
        case 'm': scale = 1e-3; break;
        case 'k': scale = 1e3; break;
        case 'g': scale = 1e9; break;
        case 't': scale = 1e12; break;
        default: used = 0; break;
        }
    }
    for (std::size_t k = used; k < rest.size(); ++k)
        if (!std::isalpha(static_cast<unsigned char>(rest[k])))
            throw UsageError("'" + text + "' is not a number");
    return value * scale;
}

long parse_integer(const std::string& text)
{
    const char* start = text.c_str();
    char* end = nullptr;
    const long value = std::strtol(start, &end, 0);
    if (end == start || *end != '\0')
        throw UsageError("'" + text + "' is not an integer");
    return value;
}

void print_value(const std::string& name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
}

void print_count(const std::string& name, long long value)
{
    std::printf("%s = %lld\n", name.c_str(), value);
}

int run_tool(const char* tool, const std::function<void()>& body)
{
    try {
        body();
        return std::fflush(stdout) == 0 ? 0 : 1;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "%s: %s (see %s --help)\n", tool, error.what(), tool);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", tool, error.what());
        return 1;
    }
}

}
