// Boolean functions of cells
#include "logic/function.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <set>

namespace shiftlens {

struct BoolFunction::Node {
    enum class Kind { Constant, Variable, Not, And, Xor, Or };
    Kind kind = Kind::Constant;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = BoolFunction::Node;
using NodePtr = std::shared_ptr<const Node>;

// Longer text is refused to bound the recursion of the parser and of eval on garbled input
constexpr size_t max_text_length = 1000;
// 2^16 states are far more than any cell needs and still fit in memory
constexpr size_t max_pins = 16;

NodePtr make_node(Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

enum class Token { Name, Constant, Not, PostNot, And, Xor, Or, Open, Close, End };

struct Lexeme {
    Token token = Token::End;
    std::string word;
    size_t position = 0;     // 1-based place in the text
    bool after_space = false;
};

bool starts_name(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool in_word(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

std::string describe(const Lexeme& lexeme) {
    return lexeme.token == Token::End ? "the end of the text" : "'" + lexeme.word + "'";
}

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) { lex(); }

    NodePtr parse() {
        NodePtr root = parse_or();
        if (peek().token == Token::Close) fail(fmt::format("')' with no '(' at position {}", peek().position));
        if (peek().token != Token::End)
            fail(fmt::format("expected an operator before {} at position {}", describe(peek()), peek().position));
        return root;
    }

    const std::vector<std::string>& variables() const { return variables_; }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw FunctionError(fmt::format("function \"{}\": {}", text_, what));
    }

    const Lexeme& peek() const { return lexemes_[next_]; }
    const Lexeme& take() { return lexemes_[next_++]; }

    void lex() {
        size_t at = 0;
        while (true) {
            bool space = false;
            while (at < text_.size() && std::isspace(static_cast<unsigned char>(text_[at]))) {
                space = true;
                ++at;
            }
            Lexeme lexeme;
            lexeme.position = at + 1;
            lexeme.after_space = space;
            if (at == text_.size()) {
                lexemes_.push_back(lexeme);
                return;
            }

            // Read a pin name or a constant as one word
            char c = text_[at];
            if (in_word(c)) {
                size_t end = at;
                while (end < text_.size() && in_word(text_[end])) ++end;
                lexeme.word = text_.substr(at, end - at);
                if (starts_name(c)) {
                    lexeme.token = Token::Name;
                } else if (lexeme.word == "0" || lexeme.word == "1") {
                    lexeme.token = Token::Constant;
                } else {
                    fail(fmt::format("'{}' at position {} is neither a pin name nor 0 or 1", lexeme.word, at + 1));
                }
                lexemes_.push_back(lexeme);
                at = end;
                continue;
            }

            // Read an operator or a parenthesis
            switch (c) {
                case '!': lexeme.token = Token::Not; break;
                case '\'': lexeme.token = Token::PostNot; break;
                case '&':
                case '*': lexeme.token = Token::And; break;
                case '^': lexeme.token = Token::Xor; break;
                case '|':
                case '+': lexeme.token = Token::Or; break;
                case '(': lexeme.token = Token::Open; break;
                case ')': lexeme.token = Token::Close; break;
                default: fail(fmt::format("unexpected character '{}' at position {}", c, at + 1));
            }
            lexeme.word = std::string(1, c);
            lexemes_.push_back(lexeme);
            ++at;
        }
    }

    NodePtr parse_or() {
        NodePtr left = parse_xor();
        while (peek().token == Token::Or) {
            take();
            left = make_node(Node::Kind::Or, left, parse_xor());
        }
        return left;
    }

    NodePtr parse_xor() {
        NodePtr left = parse_and();
        while (peek().token == Token::Xor) {
            take();
            left = make_node(Node::Kind::Xor, left, parse_and());
        }
        return left;
    }

    static bool starts_operand(Token token) {
        return token == Token::Name || token == Token::Constant || token == Token::Not || token == Token::Open;
    }

    // Two operands with only whitespace between them are an AND
    NodePtr parse_and() {
        NodePtr left = parse_unary();
        while (true) {
            if (peek().token == Token::And) {
                take();
            } else if (!(starts_operand(peek().token) && peek().after_space)) {
                return left;
            }
            left = make_node(Node::Kind::And, left, parse_unary());
        }
    }

    NodePtr parse_unary() {
        if (peek().token == Token::Not) {
            take();
            return make_node(Node::Kind::Not, parse_unary());
        }
        NodePtr operand = parse_primary();
        while (peek().token == Token::PostNot) {
            take();
            operand = make_node(Node::Kind::Not, operand);
        }
        return operand;
    }

    NodePtr parse_primary() {
        const Lexeme& lexeme = take();
        switch (lexeme.token) {
            case Token::Name: {
                auto node = std::make_shared<Node>();
                node->kind = Node::Kind::Variable;
                node->name = lexeme.word;
                if (std::find(variables_.begin(), variables_.end(), lexeme.word) == variables_.end())
                    variables_.push_back(lexeme.word);
                return node;
            }
            case Token::Constant: {
                auto node = std::make_shared<Node>();
                node->value = lexeme.word == "1";
                return node;
            }
            case Token::Open: {
                NodePtr inner = parse_or();
                if (peek().token != Token::Close)
                    fail(fmt::format("the '(' at position {} is not closed before {} at position {}", lexeme.position,
                                     describe(peek()), peek().position));
                take();
                return inner;
            }
            default:
                fail(fmt::format("missing operand before {} at position {}", describe(lexeme), lexeme.position));
        }
    }

    const std::string& text_;
    std::vector<Lexeme> lexemes_;
    size_t next_ = 0;
    std::vector<std::string> variables_;
};

bool evaluate(const Node& node, const std::map<std::string, bool>& inputs) {
    switch (node.kind) {
        case Node::Kind::Constant: return node.value;
        case Node::Kind::Variable: return inputs.at(node.name);
        case Node::Kind::Not: return !evaluate(*node.left, inputs);
        case Node::Kind::And: return evaluate(*node.left, inputs) && evaluate(*node.right, inputs);
        case Node::Kind::Xor: return evaluate(*node.left, inputs) != evaluate(*node.right, inputs);
        case Node::Kind::Or: return evaluate(*node.left, inputs) || evaluate(*node.right, inputs);
    }
    return false;
}

std::string joined(const std::vector<std::string>& names) {
    std::string list;
    for (const auto& name : names) list += (list.empty() ? "" : ", ") + name;
    return list;
}

// Check pin against pins and the function, and return the other pins
std::vector<std::string> other_pins(const BoolFunction& function, const std::vector<std::string>& pins,
                                    const std::string& pin) {
    if (std::find(pins.begin(), pins.end(), pin) == pins.end())
        throw FunctionError(fmt::format("pin {} is not among the pins ({}) of function \"{}\"", pin, joined(pins),
                                        function.text()));
    for (const auto& variable : function.variables())
        if (std::find(pins.begin(), pins.end(), variable) == pins.end())
            throw FunctionError(fmt::format("function \"{}\" uses {}, which is not among the pins ({})",
                                            function.text(), variable, joined(pins)));

    std::vector<std::string> others;
    for (const auto& name : pins)
        if (name != pin) others.push_back(name);
    return others;
}

// The output with pin low and high in each state of the others, in the order of input_vectors
struct Response {
    std::map<std::string, bool> state;
    bool low = false;
    bool high = false;
};

std::vector<Response> responses(const BoolFunction& function, const std::vector<std::string>& pins,
                                const std::string& pin) {
    std::vector<Response> found;
    bool depends = false;
    for (const auto& state : input_vectors(other_pins(function, pins, pin))) {
        Response response;
        response.state = state;
        auto inputs = state;
        inputs[pin] = false;
        response.low = function.eval(inputs);
        inputs[pin] = true;
        response.high = function.eval(inputs);
        depends = depends || response.low != response.high;
        found.push_back(response);
    }
    if (!depends)
        throw FunctionError(fmt::format("function \"{}\" does not depend on pin {}", function.text(), pin));
    return found;
}

}  // namespace

BoolFunction BoolFunction::parse(const std::string& text) {
    if (text.size() > max_text_length)
        throw FunctionError(fmt::format("function \"{}...\" is {} characters long, more than the {} allowed",
                                        text.substr(0, 40), text.size(), max_text_length));

    Parser parser(text);
    BoolFunction function;
    function.root_ = parser.parse();
    function.variables_ = parser.variables();
    function.text_ = text;
    return function;
}

bool BoolFunction::eval(const std::map<std::string, bool>& inputs) const {
    for (const auto& variable : variables_)
        if (!inputs.count(variable))
            throw FunctionError(fmt::format("function \"{}\" has no value for pin {}", text_, variable));
    return evaluate(*root_, inputs);
}

std::string sense_name(Sense sense) {
    switch (sense) {
        case Sense::Positive: return "positive_unate";
        case Sense::Negative: return "negative_unate";
        case Sense::Non: return "non_unate";
    }
    return "";
}

std::vector<std::map<std::string, bool>> input_vectors(const std::vector<std::string>& pins) {
    if (pins.size() > max_pins)
        throw FunctionError(fmt::format("{} pins ({}) are more than the {} allowed", pins.size(), joined(pins), max_pins));
    std::set<std::string> seen;
    for (const auto& pin : pins)
        if (!seen.insert(pin).second) throw FunctionError(fmt::format("pin {} is given twice in ({})", pin, joined(pins)));

    // Count up with the first pin as the most significant bit
    std::vector<std::map<std::string, bool>> vectors;
    size_t count = size_t{1} << pins.size();
    for (size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> vector;
        for (size_t k = 0; k < pins.size(); ++k) vector[pins[k]] = (code >> (pins.size() - 1 - k)) & 1;
        vectors.push_back(std::move(vector));
    }
    return vectors;
}

Sense timing_sense(const BoolFunction& function, const std::vector<std::string>& pins, const std::string& pin) {
    bool rises = false, falls = false;
    for (const auto& response : responses(function, pins, pin)) {
        rises = rises || (!response.low && response.high);
        falls = falls || (response.low && !response.high);
    }
    if (rises && falls) return Sense::Non;
    return rises ? Sense::Positive : Sense::Negative;
}

std::vector<std::map<std::string, bool>> sensitizing_states(const BoolFunction& function,
                                                            const std::vector<std::string>& pins,
                                                            const std::string& pin) {
    std::vector<std::map<std::string, bool>> states;
    for (const auto& response : responses(function, pins, pin))
        if (response.low != response.high) states.push_back(response.state);
    return states;
}

}  // namespace shiftlens
