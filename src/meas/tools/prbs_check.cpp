// PRBS7 check of captured words
#include "meas/cli.hpp"
#include "meas/prbs.hpp"

using namespace meas;

namespace {

const char* const help = R"(usage: prbs_check --words WORDS (--bits SENT | --seed S) [options]

Decodes 80-bit words (bit 5*s + j: symbol s = 0..15 in time order, j = 0 lo,
1 mid, 2 hi, 3 monitor, 4 edge) into PAM4 levels by the thermometer code of
lo, mid and hi, then into two bits a symbol (Gray: 0 -> 00, 1 -> 01, 2 -> 11,
3 -> 10, MSB first). A code other than 000, 100, 110 or 111 is a code error
and is decoded by its count of ones. Every bit offset between the received and
the sent stream with at least MIN compared bits is tried, and the one with the
fewest errors (then the most compared bits) is kept.

Required:
  --words WORDS        captured words, one a line, bit 0 first
  --bits SENT          sent bits (0 and 1, whitespace ignored), or
  --seed S             PRBS7 seed (1 to 127, x^7 + x^6 + 1) with
  --sent-bits N        bits sent from it (default 254)

Options:
  --min-bits MIN       fewest bits to compare (default 254)
  --skip-symbols K     ignore the first K received symbols (default 0)

Prints:
  errors               bit errors, where a symbol with a code error counts
                       at least one
  bits                 bits compared
  code_errors          compared symbols with a thermometer violation
  offset_bits          received bit that lines up with sent bit 0
  first_symbol         first received symbol compared
  last_symbol          last received symbol compared
  words                words read
Fails when fewer than MIN bits can be compared.
)";

void run(int argc, char** argv)
{
    Arguments args("prbs_check", help,
                   {{"words", Arity::one}, {"bits", Arity::one}, {"seed", Arity::one}, {"sent-bits", Arity::one},
                    {"min-bits", Arity::one}, {"skip-symbols", Arity::one}});
    args.parse(argc, argv);
    args.require_one_of({"bits", "seed"});
    if (args.has("sent-bits") && !args.has("seed"))
        throw UsageError("--sent-bits goes with --seed");
    const long min_bits = args.integer_or("min-bits", 254);
    const long skip = args.integer_or("skip-symbols", 0);
    if (min_bits < 1 || skip < 0)
        throw UsageError("--min-bits must be positive and --skip-symbols not negative");

    // sent stream
    std::vector<int> sent;
    if (args.has("bits")) {
        sent = read_bits(args.text("bits"));
    } else {
        const long seed = args.integer("seed");
        const long length = args.integer_or("sent-bits", 254);
        if (seed < 1 || seed > 127 || length < 1 || length > 100000000)
            throw UsageError("--seed must be 1 to 127 and --sent-bits positive");
        sent = prbs7(static_cast<unsigned>(seed), static_cast<std::size_t>(length));
    }

    // received stream and alignment
    const std::vector<std::string> words = read_words(args.text("words"));
    const Alignment alignment = align(decode_words(words), sent, static_cast<std::size_t>(min_bits),
                                      static_cast<std::size_t>(skip));
    print_count("errors", static_cast<long long>(alignment.errors));
    print_count("bits", static_cast<long long>(alignment.bits));
    print_count("code_errors", static_cast<long long>(alignment.code_errors));
    print_count("offset_bits", alignment.offset_bits);
    print_count("first_symbol", static_cast<long long>(alignment.first_symbol));
    print_count("last_symbol", static_cast<long long>(alignment.last_symbol));
    print_count("words", static_cast<long long>(words.size()));
}

}

int main(int argc, char** argv)
{
    return run_tool("prbs_check", [&] { run(argc, argv); });
}
