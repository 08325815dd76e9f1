#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>

namespace cellchar {

// boolean expression in Liberty's notation: ! ' & * | + ^, parentheses, 0 and 1
class Expr {
public:
    static Expr parse(const std::string& text);
    bool eval(const std::map<std::string, bool>& values) const;
    std::set<std::string> names() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::shared_ptr<const Node> root_;
    std::string text_;
};

}  // namespace cellchar
