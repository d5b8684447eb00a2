// Tool runs for the unit tests
#pragma once

#include <gtest/gtest.h>

#include <exception>
#include <map>
#include <string>
#include <vector>

namespace unit {

struct ToolRun {
    int status = -1;
    std::string output;
    std::string error;
    std::map<std::string, double> figures;
};

// Folder of the running test binary, where the tools are built
std::string binary_dir();

// Scratch folder of this test binary under build/unit, created on first use
std::string scratch_dir();

std::string fixture_dir();

ToolRun run_tool(const std::string& tool, const std::vector<std::string>& arguments);

// A figure the tool printed as name = number; a missing one or a failed run is a test failure and gives NaN
double figure(const ToolRun& run, const std::string& name);

::testing::AssertionResult fails_with(const ToolRun& run, const std::string& fragment);

// An error whose message holds the fragment
template <typename Body>
::testing::AssertionResult throws_with(Body body, const std::string& fragment)
{
    try {
        body();
    } catch (const std::exception& error) {
        if (std::string(error.what()).find(fragment) == std::string::npos)
            return ::testing::AssertionFailure() << "message '" << error.what() << "' lacks '" << fragment << "'";
        return ::testing::AssertionSuccess();
    }
    return ::testing::AssertionFailure() << "no error";
}

void write_text(const std::string& path, const std::string& text);

std::vector<std::string> words(const std::string& text);

}
