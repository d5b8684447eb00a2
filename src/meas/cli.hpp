// Command-line handling for the measurement tools
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Arity { flag, one, one_or_two };

struct Option {
    std::string name;
    Arity arity;
};

class Arguments {
public:
    Arguments(std::string tool, std::string help, std::vector<Option> options);

    void parse(int argc, char** argv);

    bool has(const std::string& name) const;
    const std::vector<std::string>& values(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer_or(const std::string& name, long fallback) const;

    void require_one_of(const std::vector<std::string>& names) const;

private:
    const Option* find(const std::string& name) const;

    std::string tool_;
    std::string help_;
    std::vector<Option> options_;
    std::map<std::string, std::vector<std::string>> given_;
};

// Numbers take SPICE scale suffixes (62.5p, 1.2n, 5m); a plain number is in volts, seconds or amperes
double parse_number(const std::string& text);
long parse_integer(const std::string& text);

void print_value(const std::string& name, double value, int decimals);
void print_count(const std::string& name, long long value);

int run_tool(const char* tool, const std::function<void()>& body);

}
