// Word checks and lock time
#pragma once

#include <array>
#include <cstdint>
#include <optional>
#include <string>
#include <vector>

namespace model {

// Checks each received bit against b[n] = b[n-6] ^ b[n-7] of the bits before it, so it needs no
// alignment. A word is clean when every one of its bits passes and seven bits came before it.
class RecurrenceCheck {
public:
    bool word(std::uint64_t bits);
    void restart() { history_ = 0, known_ = 0; }

private:
    unsigned history_ = 0;
    int known_ = 0;
};

// Compares received bits with a PRBS7 seeded from the first seven bits it sees
class SequenceCheck {
public:
    void word(std::uint64_t bits);
    long errors() const { return errors_; }
    long bits() const { return bits_; }

private:
    unsigned expected_ = 0;
    int known_ = 0;
    long errors_ = 0;
    long bits_ = 0;
};

struct WordRecord {
    double time_ps;
    bool clean;
};

struct LockEvidence {
    std::optional<double> locked_rise_ps;
    bool locked_to_end = false;
    bool fail_low_to_end = false;
    std::vector<WordRecord> words;
};

// Later of the last rise of locked and the first word of the error-free run that reaches the end
std::optional<double> lock_time_ps(const LockEvidence &evidence);

// First slicer whose trim lies more than lsb codes from the reference's, described, or empty when none does
std::string trims_apart(const std::array<int, 20> &found, const std::array<int, 20> &reference, int lsb);

} // namespace model
