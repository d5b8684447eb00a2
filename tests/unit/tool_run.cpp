// Tool runs for the unit tests
#include "tool_run.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

namespace fs = std::filesystem;

namespace unit {

namespace {

std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

fs::path self()
{
    return fs::read_symlink("/proc/self/exe");
}

}

std::string binary_dir()
{
    return self().parent_path().string();
}

std::string scratch_dir()
{
    const fs::path dir = self().parent_path().parent_path() / "unit" / self().filename();
    fs::create_directories(dir);
    return dir.string();
}

std::string fixture_dir()
{
    return (self().parent_path().parent_path().parent_path() / "tests" / "fixtures").string();
}

ToolRun run_tool(const std::string& tool, const std::vector<std::string>& arguments)
{
    std::string command = quote(binary_dir() + "/" + tool);
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    const std::string error_file = scratch_dir() + "/stderr.txt";
    command += " 2>" + quote(error_file);

    // run and collect stdout
    ToolRun run;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        run.error = "cannot start " + tool;
        return run;
    }
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        run.output += buffer;
    const int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    // figures as name = number
    std::istringstream lines(run.output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=")
            run.figures[name] = value;
    }
    std::ifstream error(error_file);
    std::getline(error, run.error, '\0');
    return run;
}

double figure(const ToolRun& run, const std::string& name)
{
    const double missing = std::numeric_limits<double>::quiet_NaN();
    if (run.status != 0) {
        ADD_FAILURE() << "tool failed with status " << run.status << ": " << run.error;
        return missing;
    }
    const auto found = run.figures.find(name);
    if (found == run.figures.end()) {
        ADD_FAILURE() << "tool printed no " << name;
        return missing;
    }
    return found->second;
}

::testing::AssertionResult fails_with(const ToolRun& run, const std::string& fragment)
{
    if (run.status == 0)
        return ::testing::AssertionFailure() << "exit status 0, output:\n" << run.output;
    if (run.error.find(fragment) == std::string::npos)
        return ::testing::AssertionFailure() << "stderr '" << run.error << "' lacks '" << fragment << "'";
    return ::testing::AssertionSuccess();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        ADD_FAILURE() << "cannot write " << path;
}

std::vector<std::string> words(const std::string& text)
{
    std::vector<std::string> list;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        list.push_back(word);
    return list;
}

}
