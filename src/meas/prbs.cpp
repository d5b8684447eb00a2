// PRBS7, PAM4 decoding and pattern alignment
#include "meas/prbs.hpp"

#include "meas/waveform.hpp"
#include "source/prbs.h"

#include <algorithm>
#include <cctype>
#include <fstream>

namespace meas {

std::vector<int> prbs7(unsigned seed, std::size_t count)
{
    if (seed == 0 || seed > 0x7f)
        throw Error("PRBS7 seed must be 1 to 127, not " + std::to_string(seed));
    source::Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (int& bit : bits)
        bit = generator.next();
    return bits;
}

std::vector<int> pam4_levels(const std::vector<int>& bits)
{
    std::vector<int> levels;
    for (std::size_t k = 0; k + 1 < bits.size(); k += 2)
        levels.push_back(source::gray_level(bits[k], bits[k + 1]));
    return levels;
}

int thermometer_level(int lo, int mid, int hi, bool& valid)
{
    valid = (lo >= mid) && (mid >= hi);
    return lo + mid + hi;
}

Received decode_words(const std::vector<std::string>& words)
{
    Received received;
    for (const std::string& word : words) {
        for (std::size_t s = 0; s < symbols_per_word; ++s) {
            const std::size_t slot = bits_per_slot * s;
            bool valid = true;
            const int level = thermometer_level(word[slot] == '1', word[slot + 1] == '1', word[slot + 2] == '1', valid);
            int msb = 0;
            int lsb = 0;
            source::gray_bits(2 * level - 3, msb, lsb);
            received.bits.push_back(msb);
            received.bits.push_back(lsb);
            received.code_error.push_back(!valid);
        }
    }
    return received;
}

std::vector<std::string> read_words(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open word file");
    std::vector<std::string> words;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back())))
            line.pop_back();
        if (line.empty())
            continue;
        const bool binary = line.find_first_not_of("01") == std::string::npos;
        if (!binary || line.size() != word_bits)
            throw Error(path + " line " + std::to_string(line_number) + ": expected " + std::to_string(word_bits)
                        + " characters of 0 and 1");
        words.push_back(line);
    }
    if (words.empty())
        throw Error(path + ": no words");
    return words;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open bit file");
    std::vector<int> bits;
    char c = 0;
    while (in.get(c)) {
        if (std::isspace(static_cast<unsigned char>(c)))
            continue;
        if (c != '0' && c != '1')
            throw Error(path + ": bit " + std::to_string(bits.size()) + " is '" + std::string(1, c)
                        + "', expected 0 or 1");
        bits.push_back(c - '0');
    }
    if (bits.empty())
        throw Error(path + ": no bits");
    return bits;
}

Alignment align(const Received& received, const std::vector<int>& sent, std::size_t min_bits,
                std::size_t skip_symbols)
{
    const long count = static_cast<long>(received.bits.size());
    const long length = static_cast<long>(sent.size());
    const long first_bit = static_cast<long>(2 * skip_symbols);
    const long need = static_cast<long>(std::max<std::size_t>(min_bits, 1));

    Alignment best;
    bool found = false;
    for (long offset = first_bit - length; offset <= count; ++offset) {
        const long low = std::max(first_bit, offset);
        const long high = std::min(count, offset + length);
        if (high - low < need)
            continue;

        // bit errors a symbol, and a thermometer violation counts at least once
        std::size_t errors = 0;
        std::size_t code_errors = 0;
        for (long symbol = low / 2; symbol <= (high - 1) / 2; ++symbol) {
            std::size_t wrong = 0;
            for (long i = std::max(low, 2 * symbol); i < std::min(high, 2 * symbol + 2); ++i)
                wrong += received.bits[i] != sent[i - offset] ? 1 : 0;
            if (received.code_error[symbol]) {
                ++code_errors;
                wrong = std::max<std::size_t>(wrong, 1);
            }
            errors += wrong;
        }

        const std::size_t compared = static_cast<std::size_t>(high - low);
        if (!found || errors < best.errors || (errors == best.errors && compared > best.bits)) {
            found = true;
            best.errors = errors;
            best.code_errors = code_errors;
            best.bits = compared;
            best.offset_bits = offset;
            best.first_symbol = static_cast<std::size_t>(low / 2);
            best.last_symbol = static_cast<std::size_t>((high - 1) / 2);
        }
    }
    if (!found) {
        const long available = std::max(0L, std::min(count - first_bit, length));
        throw Error("only " + std::to_string(available) + " bits can be compared, need " + std::to_string(need));
    }
    return best;
}

}
