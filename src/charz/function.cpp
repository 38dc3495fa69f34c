// Liberty function expressions
#include "charz/function.h"

#include "util/error.h"

#include <algorithm>
#include <cctype>

namespace gupi::charz {

struct Function::Node {
    enum class Kind { pin, constant, negate, conjunction, disjunction, exclusive } kind;
    std::string pin;
    bool constant = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;
using Kind = Function::Node::Kind;

NodePointer make(Kind kind, NodePointer left, NodePointer right = nullptr) {
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// Recursive descent, lowest precedence first: or, xor, and, not.
class Parser {
public:
    Parser(const std::string& text, std::vector<std::string>& pins) : text_(text), pins_(pins) {}

    NodePointer parse_all() {
        NodePointer node = parse_or();
        skip_space();
        if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    NodePointer parse_or() {
        NodePointer node = parse_xor();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            node = make(Kind::disjunction, node, parse_xor());
        }
        return node;
    }

    NodePointer parse_xor() {
        NodePointer node = parse_and();
        while (peek() == '^') {
            ++position_;
            node = make(Kind::exclusive, node, parse_and());
        }
        return node;
    }

    NodePointer parse_and() {
        NodePointer node = parse_not();
        for (;;) {
            char next = peek();
            if (next == '&' || next == '*') {
                ++position_;
                node = make(Kind::conjunction, node, parse_not());
            } else if (next == '!' || next == '(' || is_name_start(next) || next == '0' || next == '1') {
                node = make(Kind::conjunction, node, parse_not());
            } else {
                return node;
            }
        }
    }

    NodePointer parse_not() {
        if (peek() == '!') {
            ++position_;
            return make(Kind::negate, parse_not());
        }
        NodePointer node = parse_primary();
        while (peek() == '\'') {
            ++position_;
            node = make(Kind::negate, node);
        }
        return node;
    }

    NodePointer parse_primary() {
        char next = peek();
        if (next == '(') {
            ++position_;
            NodePointer node = parse_or();
            if (peek() != ')') fail("missing ')'");
            ++position_;
            return node;
        }
        if (next == '0' || next == '1') {
            ++position_;
            auto node = std::make_shared<Function::Node>();
            node->kind = Kind::constant;
            node->constant = next == '1';
            return node;
        }
        if (!is_name_start(next)) fail(next ? "unexpected '" + std::string(1, next) + "'" : "unexpected end");
        size_t begin = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        auto node = std::make_shared<Function::Node>();
        node->kind = Kind::pin;
        node->pin = text_.substr(begin, position_ - begin);
        if (std::find(pins_.begin(), pins_.end(), node->pin) == pins_.end()) pins_.push_back(node->pin);
        return node;
    }

    static bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }

    char peek() {
        skip_space();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    [[noreturn]] void fail(const std::string& message) {
        throw Error("function \"" + text_ + "\": " + message + " at column " + std::to_string(position_ + 1));
    }

    const std::string& text_;
    std::vector<std::string>& pins_;
    size_t position_ = 0;
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs) {
    switch (node.kind) {
    case Kind::pin: {
        auto found = inputs.find(node.pin);
        if (found == inputs.end()) throw Error("function: no value for pin " + node.pin);
        return found->second;
    }
    case Kind::constant: return node.constant;
    case Kind::negate: return !evaluate_node(*node.left, inputs);
    case Kind::conjunction: return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case Kind::disjunction: return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    case Kind::exclusive: return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    }
    return false;
}

}  // namespace

Function Function::parse(const std::string& text) {
    Function function;
    function.text_ = text;
    Parser parser(text, function.pins_);
    function.root_ = parser.parse_all();
    return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const {
    return evaluate_node(*root_, inputs);
}

}  // namespace gupi::charz
