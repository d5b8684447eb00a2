// Word checks and lock time

#include "checks.hpp"

#include <algorithm>
#include <cstdlib>

namespace model {

bool RecurrenceCheck::word(std::uint64_t bits)
{
    bool clean = known_ >= 7;
    for (int i = 63; i >= 0; --i) {
        unsigned bit = unsigned(bits >> i) & 1u;
        if (known_ >= 7) {
            unsigned predicted = ((history_ >> 5) ^ (history_ >> 6)) & 1u;
            if (bit != predicted)
                clean = false;
        }
        history_ = ((history_ << 1) | bit) & 0x7f;
        known_ = std::min(known_ + 1, 7);
    }
    return clean;
}

void SequenceCheck::word(std::uint64_t bits)
{
    for (int i = 63; i >= 0; --i) {
        unsigned bit = unsigned(bits >> i) & 1u;

        // Seed from the first seven bits
        if (known_ < 7) {
            expected_ = ((expected_ << 1) | bit) & 0x7f;
            ++known_;
            continue;
        }

        unsigned predicted = ((expected_ >> 5) ^ (expected_ >> 6)) & 1u;
        errors_ += bit != predicted;
        ++bits_;
        expected_ = ((expected_ << 1) | predicted) & 0x7f;
    }
}

std::optional<double> lock_time_ps(const LockEvidence &evidence)
{
    if (!evidence.locked_rise_ps || !evidence.locked_to_end || !evidence.fail_low_to_end)
        return std::nullopt;
    if (evidence.words.empty() || !evidence.words.back().clean)
        return std::nullopt;

    // First word of the clean run that reaches the end
    std::size_t first = evidence.words.size() - 1;
    while (first > 0 && evidence.words[first - 1].clean)
        --first;
    return std::max(*evidence.locked_rise_ps, evidence.words[first].time_ps);
}

std::string trims_apart(const std::array<int, 20> &found, const std::array<int, 20> &reference, int lsb)
{
    for (std::size_t i = 0; i < found.size(); ++i)
        if (std::abs(found[i] - reference[i]) > lsb)
            return "slicer " + std::to_string(i) + " trimmed to " + std::to_string(found[i]) + " against " +
                   std::to_string(reference[i]);
    return "";
}

} // namespace model
