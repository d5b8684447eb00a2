// PRBS7, PAM4 decoding and pattern alignment
#pragma once

#include <string>
#include <vector>

namespace meas {

constexpr std::size_t symbols_per_word = 16;
constexpr std::size_t bits_per_slot = 5;
constexpr std::size_t word_bits = symbols_per_word * bits_per_slot;

// First bits of the source's PRBS7 from a seed of 1 to 127
std::vector<int> prbs7(unsigned seed, std::size_t count);

// Sent levels -3 -1 1 3 from a bit stream, two bits a symbol
std::vector<int> pam4_levels(const std::vector<int>& bits);

// Count of ones of lo, mid, hi; valid only for 000, 100, 110, 111
int thermometer_level(int lo, int mid, int hi, bool& valid);

struct Received {
    std::vector<int> bits;
    std::vector<bool> code_error;
};

Received decode_words(const std::vector<std::string>& words);

std::vector<std::string> read_words(const std::string& path);
std::vector<int> read_bits(const std::string& path);

// Received bit i is compared with sent bit i - offset_bits
struct Alignment {
    std::size_t errors = 0;
    std::size_t code_errors = 0;
    std::size_t bits = 0;
    long offset_bits = 0;
    std::size_t first_symbol = 0;
    std::size_t last_symbol = 0;
};

Alignment align(const Received& received, const std::vector<int>& sent, std::size_t min_bits,
                std::size_t skip_symbols);

}
