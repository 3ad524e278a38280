// Boolean functions of cells
#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct FunctionError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A cell's function in Liberty's syntax: pin names, constants 0 and 1, ! and a trailing ' for
// NOT, & * and a space for AND, | + for OR, ^ for XOR, and parentheses. NOT binds tightest,
// then AND, XOR, OR.
class BoolFunction {
public:
    struct Node;

    // A FunctionError naming the text and the place of an unparsed character or a missing operand
    static BoolFunction parse(const std::string& text);

    // A FunctionError when a variable of the function has no value in inputs
    bool eval(const std::map<std::string, bool>& inputs) const;

    // Pin names in the order of their first appearance
    const std::vector<std::string>& variables() const { return variables_; }
    const std::string& text() const { return text_; }

private:
    std::string text_;
    std::vector<std::string> variables_;
    std::shared_ptr<const Node> root_;
};

enum class Sense { Positive, Negative, Non };
std::string sense_name(Sense sense);  // positive_unate, negative_unate, non_unate

// Every assignment of pins, the first pin the most significant bit, as a map
std::vector<std::map<std::string, bool>> input_vectors(const std::vector<std::string>& pins);

// The sense of the output with respect to pin over every state of the other pins. A FunctionError
// when the output never depends on pin, or when pin or a variable of the function is not in pins.
Sense timing_sense(const BoolFunction& function, const std::vector<std::string>& pins, const std::string& pin);

// The states of the other pins under which the output follows pin (changes when pin changes)
std::vector<std::map<std::string, bool>> sensitizing_states(const BoolFunction& function,
                                                            const std::vector<std::string>& pins,
                                                            const std::string& pin);

}  // namespace shiftlens
