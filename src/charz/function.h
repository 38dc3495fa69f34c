// Liberty function expressions
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace gupi::charz {

// A parsed Liberty function such as "!(!A_N & B & C)".
// Operators: ! and postfix ' for not, & * and juxtaposition for and, | + for or, ^ for xor.
class Function {
public:
    static Function parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& inputs) const;
    // Pin names in order of first use
    const std::vector<std::string>& pins() const { return pins_; }
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::vector<std::string> pins_;
    std::shared_ptr<const Node> root_;
};

}  // namespace gupi::charz
